kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["cell_a", "cell_b", "cell_c"]
layout = "build/layout/{cell}.gds"
schematic = "circuits/{cell}.spice"

[[bench]]
name = "core_sae_delay"
deck = "benches/core_sae_delay.sp"

[[spec]]
name = "core_sae_delay"
figure = "core_sae_delay.sae_delay_ps"
max = 350
unit = "ps"
about = "SAE driver delay from the replica trip, with four amplifier loads"
