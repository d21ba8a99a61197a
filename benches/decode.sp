Khurep row decode: every row selected alone, with write timing
* ROW LOAD
* A row of 16 cells seen from its wordline: every cell has one pass gate on the side
* that stores 0 and one on the side that stores 1, both bitlines precharged.
* A wordline's wire is 22.5 fF, sixteen columns at the 1.405 fF of the extracted column.
.subckt row_gates wl vdd vss
Xzero0 vdd wl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u
Xzero1 vdd wl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u
Xzero2 vdd wl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u
Xzero3 vdd wl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u
Xzero4 vdd wl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u
Xzero5 vdd wl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u
Xzero6 vdd wl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u
Xzero7 vdd wl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u
Xzero8 vdd wl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u
Xzero9 vdd wl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u
Xzero10 vdd wl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u
Xzero11 vdd wl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u
Xzero12 vdd wl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u
Xzero13 vdd wl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u
Xzero14 vdd wl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u
Xzero15 vdd wl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u
Xone0 vdd wl vdd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u
Xone1 vdd wl vdd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u
Xone2 vdd wl vdd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u
Xone3 vdd wl vdd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u
Xone4 vdd wl vdd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u
Xone5 vdd wl vdd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u
Xone6 vdd wl vdd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u
Xone7 vdd wl vdd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u
Xone8 vdd wl vdd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u
Xone9 vdd wl vdd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u
Xone10 vdd wl vdd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u
Xone11 vdd wl vdd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u
Xone12 vdd wl vdd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u
Xone13 vdd wl vdd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u
Xone14 vdd wl vdd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u
Xone15 vdd wl vdd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u
Cwire_wl wl vss 22.5f
.ends row_gates

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* CLOCK AND ROW ADDRESS
* Rows in Gray order, one address bit flipped a cycle, changed at CLK fall as in the macro bench.
* The first row is captured at the rise at 15 ns, the last at 165 ns.
Vclk clk_src 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 4.9n 10n)
Va2 a2_src 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0
+ 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0 140n 0 140.1n {vdd} 160n {vdd} 160.1n 0)
Va3 a3_src 0 pwl(0 0 30n 0 30.1n {vdd} 70n {vdd} 70.1n 0 110n 0 110.1n {vdd} 150n {vdd} 150.1n 0)
Va4 a4_src 0 pwl(0 0 50n 0 50.1n {vdd} 130n {vdd} 130.1n 0)
Va5 a5_src 0 pwl(0 0 90n 0 90.1n {vdd})
Xbuf_clk clk clk_src vbench 0 sg13g2_buf_4
Xbuf_a2 a2 a2_src vbench 0 sg13g2_buf_1
Xbuf_a3 a3 a3_src vbench 0 sg13g2_buf_1
Xbuf_a4 a4 a4_src vbench 0 sg13g2_buf_1
Xbuf_a5 a5 a5_src vbench 0 sg13g2_buf_1

* ACCESS TIMING OF A WRITE
* CE and WE are high and SAE stays low, so wl_en rises after the decode tracking delay and
* ends at CLK fall, as in every write of the macro.
Xtiming clk vdd vdd vss clk_int wl_en ren wen rd pch_n vdd vss timing_control
Vss vss 0 0

* ADDRESS FLIP-FLOPS
Xff_a2 a2 clk_int a2_q a2_qn vdd vss dff
Xff_a3 a3 clk_int a3_q a3_qn vdd vss dff
Xff_a4 a4 clk_int a4_q a4_qn vdd vss dff
Xff_a5 a5 clk_int a5_q a5_qn vdd vss dff
Cwire_a2_q a2_q vss 3f
Cwire_a3_q a3_q vss 3f
Cwire_a4_q a4_q vss 3f
Cwire_a5_q a5_q vss 3f

* ROW DECODE AND WORDLINE DRIVERS
Xrow a2_q a3_q a4_q a5_q sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd vss row_decoder
Xwl0 sel0 wl_en wl0 vdd vss wl_driver
Xwl1 sel1 wl_en wl1 vdd vss wl_driver
Xwl2 sel2 wl_en wl2 vdd vss wl_driver
Xwl3 sel3 wl_en wl3 vdd vss wl_driver
Xwl4 sel4 wl_en wl4 vdd vss wl_driver
Xwl5 sel5 wl_en wl5 vdd vss wl_driver
Xwl6 sel6 wl_en wl6 vdd vss wl_driver
Xwl7 sel7 wl_en wl7 vdd vss wl_driver
Xwl8 sel8 wl_en wl8 vdd vss wl_driver
Xwl9 sel9 wl_en wl9 vdd vss wl_driver
Xwl10 sel10 wl_en wl10 vdd vss wl_driver
Xwl11 sel11 wl_en wl11 vdd vss wl_driver
Xwl12 sel12 wl_en wl12 vdd vss wl_driver
Xwl13 sel13 wl_en wl13 vdd vss wl_driver
Xwl14 sel14 wl_en wl14 vdd vss wl_driver
Xwl15 sel15 wl_en wl15 vdd vss wl_driver

* LOADS
* Each wordline carries a row's 32 pass gates and its wire. wl_en also drives the replica
* wordline driver. The clock pins of the ten other input flip-flops are about 2.4 fF each.
Xrow0 wl0 vdd vss row_gates
Xrow1 wl1 vdd vss row_gates
Xrow2 wl2 vdd vss row_gates
Xrow3 wl3 vdd vss row_gates
Xrow4 wl4 vdd vss row_gates
Xrow5 wl5 vdd vss row_gates
Xrow6 wl6 vdd vss row_gates
Xrow7 wl7 vdd vss row_gates
Xrow8 wl8 vdd vss row_gates
Xrow9 wl9 vdd vss row_gates
Xrow10 wl10 vdd vss row_gates
Xrow11 wl11 vdd vss row_gates
Xrow12 wl12 vdd vss row_gates
Xrow13 wl13 vdd vss row_gates
Xrow14 wl14 vdd vss row_gates
Xrow15 wl15 vdd vss row_gates
Xwl_replica vss wl_en rwl vdd vss wl_driver
Crwl rwl vss 22.5f
Cwire_wl_en wl_en vss 9f
Cwire_clk_int clk_int vss 12f
Cclk_flops clk_int vss 24f

* STORED STATE
.ic v(xff_a2.m1)=0 v(xff_a2.s1)=0 v(xff_a3.m1)=0 v(xff_a3.s1)=0
.ic v(xff_a4.m1)=0 v(xff_a4.s1)=0 v(xff_a5.m1)=0 v(xff_a5.s1)=0
.ic v(xtiming.done)=0 v(xtiming.done_n)={vdd}
.csparam high={0.9 * vdd}
.csparam low={0.1 * vdd}

.control
set num_threads=1
save wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15

* TOLERANCE
* The figure is a count of wordline levels, so this bench runs trapezoidal at the default tolerance.
option method=trap reltol=1e-3
tran 100p 170n 0 200p

* SELECTION
* A measure that fails counts as an error, since level and peak start at failing values.
* Rows in capture order. Each cycle reads every wordline 2.5 ns after CLK rises, inside the
* enable, and the highest level of every other wordline over the whole cycle, so a row that
* rises with another or a glitch on a row that is not addressed counts.
let order = vector(16)
compose order values 0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8
let errors = 0
let cycle = 0
while cycle lt 16
  let rise = 15e-9 + cycle * 10e-9
  let sample = rise + 2.5e-9
  let stop = rise + 9.8e-9
  let row = 0
  while row lt 16
    set line = wl$&row
    let level = 0
    let peak = 2 * $&high
    meas tran level find v($line) at=$&sample
    meas tran peak max v($line) from=$&rise to=$&stop
    if row eq order[cycle]
      let errors = errors + (level lt $&high)
    else
      let errors = errors + (peak gt $&low)
    end
    let row = row + 1
  end
  let cycle = cycle + 1
end
echo "errors = $&errors"
.endc

.end
