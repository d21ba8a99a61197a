* column_caps known-answer case, written by hand for tests/test_column_caps.py
.subckt column bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n vdd vss
X0 bl wl0 q vss sg13_lv_nmos w=0.15u l=0.13u
Cw0 bl vss 2e-15
Cw1 bl blb 1f
Cw2 blb vss 4.0e-15
Cw3 wl0 vss 0.1f
Cw4 wl1 vss 0.2f
Cw5 wl2 vss 0.3f
Cw6 wl3 vss 0.4f
Cw7 wl4 vss 0.5f
Cw8 wl5 vss 0.6f
Cw9 wl6 vss 0.7f
Cw10 wl7 vss 0.8f
Cw11 wl8 vss 0.9f
Cw12 wl9 vss 1.0f
Cw13 wl10 vss 1.1f
Cw14 wl11 vss 1.2f
Cw15 wl12 vss 1.3f
Cw16 wl13 vss 1.4f
Cw17 wl14 vss 1.5f
Cw18 wl15 vss 1.6f
Cw19 wl7 bl 0.5f
.ends column
