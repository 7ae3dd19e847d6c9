Power-mixer unit start-up, long form
* The long form of benches/startup.sp: the same deck with a largest step of 5 ps in place of
* 20 ps. It is not signed off; tests/test_long_forms.py runs it at tt beside the short form.
* The LO runs from t = 0 with the baseband at full scale and EN low, and EN steps high after
* 4 LO periods. benches/startup.py reads the waveforms and prints the figure.
* EN is low at the operating point, so the pair sources and drains start at the level that a
* disabled unit drifts up to over a long time. A unit disabled for only a few periods starts
* lower and settles a few ps sooner.

.param tlo={1/915e6}
.param vbb_fs=0.38
.param edge=5p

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

* enable, low at the operating point and rising after 4 LO periods
* The 5 ps edge couples through the inverter and pulls EN 0.28 to 0.43 V below ground first.
VENB enb 0 pwl(0 {vdd} {4*tlo-edge} {vdd} {4*tlo+edge} 0)
XENN en enb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XENP en enb vdrv vdrv sky130_fd_pr__pfet_01v8 W=8 L=0.15

* full-scale DC baseband about the bias cell's VCM
VBB vbb 0 {vbb_fs}
EBBP bbp 0 vol='v(vcm) + v(vbb) / 2'
EBBN bbn 0 vol='v(vcm) - v(vbb) / 2'

XDUT vdd 0 lop_b lon_b en bbp bbn outp outn mixer_unit

.control
set num_threads=1
* Stop after 40 LO periods, 36 after the edge, so that settling as late as 26 ns can still be
* confirmed over 12 periods. The time is written out because control lines take no expressions.
tran 2p 4.371584699453552e-08 0 5p
let iout = i(voutp) - i(voutn)
let en = v(en)
wrdata startup.txt iout en
.endc
.end
