* buf_1 edges at 0.9 V into nand2_1 A plus 2 fF, shape of the rising and falling output
* Run from the project root after `jointdelaywatch extract`: ngspice -b tests/cases/review/driver_edges_0v90.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/sky130_fd_sc_hd__buf_1.spice
.include build/extracted/sky130_fd_sc_hd__nand2_1.spice
.option method=gear reltol=1e-4 noinit
.temp 25

Vvdd vdd 0 0.9
Vin in 0 pwl(0 0 1n 0 3n 0.9 60n 0.9 62n 0)
Xdrv in 0 0 vdd vdd x sky130_fd_sc_hd__buf_1
Xload x vdd 0 0 vdd vdd y sky130_fd_sc_hd__nand2_1
Cwire x 0 2f

.control
set num_threads=1
tran 2p 120n 0 2p
let vdd = 0.9
foreach level 0.1 0.2 0.5 0.8 0.9
  let v = $level * vdd
  meas tran r_$level when v(x)=$&v rise=1
  meas tran f_$level when v(x)=$&v fall=1
end
let rise_slew = r_0.8 - r_0.2
let fall_slew = f_0.2 - f_0.8
let rise_tail = (r_0.9 - r_0.5) / rise_slew
let rise_head = (r_0.5 - r_0.1) / rise_slew
let fall_tail = (f_0.1 - f_0.5) / fall_slew
let fall_head = (f_0.5 - f_0.9) / fall_slew
echo "RESULT rise slew $&rise_slew head $&rise_head tail $&rise_tail"
echo "RESULT fall slew $&fall_slew head $&fall_head tail $&fall_tail"
echo "RESULT a straight ramp has head and tail 0.6667"
quit
.endc
.end
