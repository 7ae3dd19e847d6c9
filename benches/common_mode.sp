Common-mode sweep of one power-mixer stack
* Fields in at-signs are filled in by comseg.studies.common_mode. Times are written out
* in full there, because ngspice rounds a vector to six digits when it is substituted.

.lib "@pdk_root@/sky130A/libs.tech/combined/sky130.lib.spice" @process@
.include "@netlist@"
.temp @temp@
.param tlo={1/915e6}

* supply and LO
VDD vdd 0 1.8
VLOP lop 0 pulse(0 1.8 0 50p 50p {tlo/2-50p} {tlo})
VLON lon 0 pulse(1.8 0 0 50p 50p {tlo/2-50p} {tlo})

* unit loads, read through zero-volt sources
RLP vdd loadp 800
VOUTP loadp outp 0
RLN vdd loadn 800
VOUTN loadn outn 0

* replicas fed from their own supply so that idd is the stack alone
VREP vrep 0 1.8

* bias cell from an ideal reference sink: mirror and copy of the zero-baseband state
IREF iref 0 @iref_ua@u
XBIAS vrep 0 iref repzero mixer_bias

* copy of the full-scale state from an ideal current, switch held on and the conducting pair
* side, for comparison with the bias cell's form
IFULL vrep repfull @replica_ua@u
XFS fsw vrep 0 0 sky130_fd_pr__nfet_01v8 W=@full_switch_w@ L=@full_switch_l@
XFP repfull repfull fsw 0 sky130_fd_pr__nfet_01v8 W=@full_pair_w@ L=@pair_l@

* common mode from the replica weights and the fixed level of each point. The full-scale
* copy sits at the conducting gate, which is half the full-scale amplitude above VCM.
VZERO zero 0 0
VFULL full 0 0
VFIXED fixed 0 0
BCM bbcm 0 v = v(zero) * v(repzero) + v(full) * (v(repfull) - @full_shift@) + v(fixed)
VBBP bbp bbcm 0
VBBN bbcm bbn 0

XUNIT vdd 0 lop lon bbp bbn outp outn mixer_stack

.control
set num_threads=1
set rndseed=1

* end each list with a spare 0, because ngspice will not index a one-element vector
compose zero_values values @zero_list@ 0
compose full_values values @full_list@ 0
compose fixed_values values @fixed_list@ 0
compose vbb_values values @vbb_list@ 0
let points = length(vbb_values) - 1
let point = 0
while point < points

  * set the operating point
  let value = zero_values[point]
  alter vzero dc = $&value
  let value = full_values[point]
  alter vfull dc = $&value
  let value = fixed_values[point]
  alter vfixed dc = $&value
  let value = vbb_values[point] / 2
  alter vbbp dc = $&value
  alter vbbn dc = $&value
  let vbb_now = vbb_values[point]

  * save from a little ahead of the window and stop a little after it, because the first
  * saved step can fall late and a stop time on an LO edge can end in a timestep error
  tran 5p @tran_stop@ @save_from@ 5p
  meas tran idd_avg avg i(vdd) from=@settle@ to=@stop@
  meas tran vcm_avg avg v(bbcm) from=@settle@ to=@stop@
  meas tran vx_on avg v(xunit.x1) from=@on_from@ to=@on_to@
  meas tran ap_on avg v(xunit.ap) from=@on_from@ to=@on_to@
  let isum = i(voutp) + i(voutn)
  meas tran tail_on avg isum from=@on_from@ to=@on_to@
  let iout = i(voutp) - i(voutn)
  wrdata wave_{$&point}.txt iout

  * ngspice's own fourier, which the tests compare with comseg.spectrum
  fourier 915e6 iout

  * report this point
  let idd_now = -idd_avg
  echo "point = $&point"
  echo "vcm = $&vcm_avg"
  echo "vbb = $&vbb_now"
  echo "idd = $&idd_now"
  echo "vx = $&vx_on"
  echo "vap = $&ap_on"
  echo "tail = $&tail_on"
  echo "end = $&point"

  destroy all
  let point = point + 1
end
echo "points_done = $&points"
.endc
.end
