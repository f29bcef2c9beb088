* clkinv_8 A to Y, ten falling input edges into 100 fF, rc extraction, tt_025C_1v80: load and edge set with alter
* Written from a session that jointdelaywatch rendered from templates/arc.sp at commit e3bc530, with the load and the edge made parameters and the kit's model cards moved to an include
* Run from the project root after `jointdelaywatch --build build/rc extract --mode rc sky130_fd_sc_hd__clkinv_8` and `jointdelaywatch section tt > build/rc/models_tt.spice` (kit paths from PDK_ROOT): ngspice -n -b tests/cases/budget/clkinv_8_alter.sp
.include "build/rc/models_tt.spice"
.include "build/rc/extracted/sky130_fd_sc_hd__clkinv_8.spice"
.option method=gear reltol=1e-4 noinit
.temp 25.0

.param cl=1f v0=1.800000e0 tw0=5.000000e-11 lv0=1.800000e0 tw1=5.833333e-11 lv1=9.000000e-1 tw2=6.666667e-11 lv2=0.000000e0
Vvdd vdd 0 1.800000e0
X1 in 0 0 vdd vdd out sky130_fd_sc_hd__clkinv_8
Vin in 0 pwl(0 {v0} {tw0} {lv0} {tw1} {lv1} {tw2} {lv2})
Cload out 0 {cl}

.control
set num_threads=1
compose p_tw0 values 5.000000e-11 5.000000e-11 5.000000e-11 5.000000e-11 5.000000e-11 5.000000e-11 5.000000e-11 5.000000e-11 5.000000e-11 5.000000e-11 5.000000e-11
compose p_lv0 values 1.800000e0 1.800000e0 1.800000e0 1.800000e0 1.800000e0 1.800000e0 1.800000e0 1.800000e0 1.800000e0 1.800000e0 1.800000e0
compose p_tw1 values 5.833333e-11 6.920883e-11 9.427742e-11 1.231695e-10 1.520617e-10 2.186604e-10 2.852592e-10 4.387725e-10 5.922858e-10 9.461429e-10 5.833333e-11
compose p_lv1 values 9.000000e-1 9.000000e-1 9.000000e-1 9.000000e-1 9.000000e-1 9.000000e-1 9.000000e-1 9.000000e-1 9.000000e-1 9.000000e-1 9.000000e-1
compose p_tw2 values 6.666667e-11 8.841767e-11 1.385548e-10 1.963391e-10 2.541233e-10 3.873208e-10 5.205183e-10 8.275450e-10 1.134572e-9 1.842286e-9 6.666667e-11
compose p_lv2 values 0.000000e0 0.000000e0 0.000000e0 0.000000e0 0.000000e0 0.000000e0 0.000000e0 0.000000e0 0.000000e0 0.000000e0 0.000000e0
compose p_cl values 1.000000e-13 1.000000e-13 1.000000e-13 1.000000e-13 1.000000e-13 1.000000e-13 1.000000e-13 1.000000e-13 1.000000e-13 1.000000e-13 1.000000e-13
compose p_v0 values 1.800000e0 1.800000e0 1.800000e0 1.800000e0 1.800000e0 1.800000e0 1.800000e0 1.800000e0 1.800000e0 1.800000e0 1.800000e0
compose p_vin values 9.000000e-1 9.000000e-1 9.000000e-1 9.000000e-1 9.000000e-1 9.000000e-1 9.000000e-1 9.000000e-1 9.000000e-1 9.000000e-1 9.000000e-1
compose p_inup values 0.000000e0 0.000000e0 0.000000e0 0.000000e0 0.000000e0 0.000000e0 0.000000e0 0.000000e0 0.000000e0 0.000000e0 0.000000e0
compose p_up values 1.000000e0 1.000000e0 1.000000e0 1.000000e0 1.000000e0 1.000000e0 1.000000e0 1.000000e0 1.000000e0 1.000000e0 1.000000e0
compose p_vout values 9.000000e-1 9.000000e-1 9.000000e-1 9.000000e-1 9.000000e-1 9.000000e-1 9.000000e-1 9.000000e-1 9.000000e-1 9.000000e-1 9.000000e-1
compose p_vlo values 3.600000e-1 3.600000e-1 3.600000e-1 3.600000e-1 3.600000e-1 3.600000e-1 3.600000e-1 3.600000e-1 3.600000e-1 3.600000e-1 3.600000e-1
compose p_vhi values 1.440000e0 1.440000e0 1.440000e0 1.440000e0 1.440000e0 1.440000e0 1.440000e0 1.440000e0 1.440000e0 1.440000e0 1.440000e0
compose p_cstep values 1.006667e-10 1.008842e-10 1.013855e-10 1.019634e-10 1.025412e-10 1.038732e-10 1.052052e-10 1.082754e-10 1.113457e-10 1.184229e-10 1.006667e-10
compose p_cstop values 1.006667e-8 1.008842e-8 1.013855e-8 1.019634e-8 1.025412e-8 1.038732e-8 1.052052e-8 1.082754e-8 1.113457e-8 1.184229e-8 1.006667e-8
compose p_end values 6.666667e-11 8.841767e-11 1.385548e-10 1.963391e-10 2.541233e-10 3.873208e-10 5.205183e-10 8.275450e-10 1.134572e-9 1.842286e-9 6.666667e-11

foreach i 0 1 2 3 4 5 6 7 8 9
  let a_tw0 = p_tw0[$i]
  let a_lv0 = p_lv0[$i]
  let a_tw1 = p_tw1[$i]
  let a_lv1 = p_lv1[$i]
  let a_tw2 = p_tw2[$i]
  let a_lv2 = p_lv2[$i]
  let a_cl = p_cl[$i]
  let a_v0 = p_v0[$i]
  let a_vin = p_vin[$i]
  let a_inup = p_inup[$i]
  let a_up = p_up[$i]
  let a_vout = p_vout[$i]
  let a_vlo = p_vlo[$i]
  let a_vhi = p_vhi[$i]
  let a_cstep = p_cstep[$i]
  let a_cstop = p_cstop[$i]
  let a_end = p_end[$i]

  * the load and the input edge are device parameters, so alter needs no reset
  alter cload = $&a_cl
  alter @vin[pwl] = [ 0 $&a_v0 $&a_tw0 $&a_lv0 $&a_tw1 $&a_lv1 $&a_tw2 $&a_lv2 ]
  * the edges that the function and sense give
  if a_inup > 0
    set in_edge = rise
  else
    set in_edge = fall
  end
  if a_up > 0
    set out_edge = rise
  else
    set out_edge = fall
  end
  echo "POINT $i"

  * coarse run for the window and the step
  tran $&a_cstep $&a_cstop 0 $&a_cstep
  meas tran c_out when v(out)=$&a_vout $out_edge=1
  meas tran c_lo when v(out)=$&a_vlo $out_edge=1
  meas tran c_hi when v(out)=$&a_vhi $out_edge=1
  let f_tr = abs(c_hi - c_lo)
  let f_step = f_tr / 20.0
  let f_stop = c_out + 3.0 * f_tr
  if f_stop < a_end
    let f_stop = a_end
  end

  * one edge, maximum step a fraction of the output transition
  tran $&f_step $&f_stop 0 $&f_step

  meas tran f_in when v(in)=$&a_vin $in_edge=1
  meas tran f_out when v(out)=$&a_vout $out_edge=1
  meas tran f_lo when v(out)=$&a_vlo $out_edge=1
  meas tran f_hi when v(out)=$&a_vhi $out_edge=1
  let r_delay = f_out - f_in
  let r_slew = abs(f_hi - f_lo) * 1.0

  * output levels before the edge and at the end of the run
  let r_start = v(out)[0]
  let r_end = v(out)[length(v(out)) - 1]
  echo "RESULT $i $&r_delay $&r_slew $&r_start $&r_end"
end
quit
.endc
.end
