# The bench's own sample: two small cells at tt, and at the ss section's
# supply and temperature for a second corner's baseline
kit = "sky130hd"
extraction = "c"
cells = [
    "sky130_fd_sc_hd__clkinv_8",
    "sky130_fd_sc_hd__nand2_1",
]

[refine]
depth = 2
percent = 2.0
ps = 0.8

[[corner]]
name = "tt_025C_1v80"
section = "tt"
vdd = 1.8
temp = 25.0
window_ns = 10.0
options = { method = "gear", reltol = "1e-4" }

[[corner]]
name = "ss_100C_1v60"
section = "ss"
vdd = 1.6
temp = 100.0
window_ns = 10.0
options = { method = "gear", reltol = "1e-4" }
