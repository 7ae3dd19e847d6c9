Power-mixer unit LO feedthrough and zero-baseband leakage
* One transient in three segments, on the LO grid (benches/lo_feedthrough.py reads the same periods):
*   periods 0 to 4, EN high, baseband at full scale: the reference, measured over periods 2 to 4
*   periods 4 to 24, EN low, baseband at full scale: feedthrough and supply, measured over periods 20 to 24
*   periods 24 to 28, EN high, zero baseband: leakage, measured over periods 26 to 28
* The disabled unit's inner nodes charge through subthreshold current that decays about as 1/t, so
* the gated segment settles for 16 periods before its supply is measured.

.param tlo={1/915e6}
.param vbb_fs=0.38
.param edge=10p

* unit supply, loads and the driver and bias supplies
VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}
VBIAS vbias 0 {vdd}
RLP vdd loadp 800
VOUTP loadp outp 0
RLN vdd loadn 800
VOUTN loadn outn 0

* bias cell from an ideal 10 uA sink
IREF iref 0 10u
XBIAS vbias 0 iref vcm mixer_bias

* reference inverters on their own supply, the LO tree's leaf size
VLOP lop 0 pulse(0 {vdd} 0 50p 50p {tlo/2-50p} {tlo})
VLON lon 0 pulse({vdd} 0 0 50p 50p {tlo/2-50p} {tlo})
XLPN lop_b lop 0 0 sky130_fd_pr__nfet_01v8 W=30 L=0.15
XLPP lop_b lop vdrv vdrv sky130_fd_pr__pfet_01v8 W=60 L=0.15
XLNN lon_b lon 0 0 sky130_fd_pr__nfet_01v8 W=30 L=0.15
XLNP lon_b lon vdrv vdrv sky130_fd_pr__pfet_01v8 W=60 L=0.15

* EN low from period 4 to period 24
VENB enb 0 pwl(0 0 {4*tlo} 0 {4*tlo+edge} {vdd} {24*tlo} {vdd} {24*tlo+edge} 0)
XENN en enb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XENP en enb vdrv vdrv sky130_fd_pr__pfet_01v8 W=8 L=0.15

* baseband at full scale about the bias cell's VCM, then zero from period 24
VBB vbb 0 pwl(0 {vbb_fs} {24*tlo} {vbb_fs} {24*tlo+edge} 0)
EBBP bbp 0 vol='v(vcm) + v(vbb) / 2'
EBBN bbn 0 vol='v(vcm) - v(vbb) / 2'

XDUT vdd 0 lop_b lon_b en bbp bbn outp outn mixer_unit

.control
set num_threads=1
* stop on the 28th LO period, written out because control lines take no expressions
* The largest step is 20 ps. benches/long/lo_feedthrough.sp is this deck with 5 ps, and
* tests/test_long_forms.py compares the two at tt (Verification run time, Unit sign-off time).
tran 2p 3.060109289617486e-08 0 20p
let iout = i(voutp) - i(voutn)
let idd = -i(vdd)
let idrv = -i(vdrv)
let ven = v(en)
let vbb = v(vbb)
wrdata lo_feedthrough.txt iout idd idrv ven vbb
.endc
.end
