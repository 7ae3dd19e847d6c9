Power-mixer unit conversion gain, long form
* The long form of benches/conversion_gain.sp: the same deck with a largest step of 5 ps in place of
* 20 ps. It is not signed off; tests/test_long_forms.py runs it at tt beside the short form.
* The baseband steps through DC levels on whole LO periods, and every level is held for
* SETTLE + WINDOW periods (the first for more, to settle from the operating point).
* benches/conversion_gain.py reads the waveforms and prints the figures.

.param tlo={1/915e6}
.param vbb_fs=0.38
.param vbb_over={1.2 * vbb_fs}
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
VENB enb 0 0
XENN en enb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XENP en enb vdrv vdrv sky130_fd_pr__pfet_01v8 W=8 L=0.15

* differential baseband about the bias cell's VCM: 0, 20, 100, 200 and 300 mV, full
* scale and 1.2 x full scale, stepping at 6, 10, 14, 18, 22 and 26 LO periods
VBB vbb 0 pwl(0 0 {6*tlo-edge} 0 {6*tlo+edge} 0.02 {10*tlo-edge} 0.02 {10*tlo+edge} 0.1
+ {14*tlo-edge} 0.1 {14*tlo+edge} 0.2 {18*tlo-edge} 0.2 {18*tlo+edge} 0.3
+ {22*tlo-edge} 0.3 {22*tlo+edge} {vbb_fs} {26*tlo-edge} {vbb_fs} {26*tlo+edge} {vbb_over})
EBBP bbp 0 vol='v(vcm) + v(vbb) / 2'
EBBN bbn 0 vol='v(vcm) - v(vbb) / 2'

XDUT vdd 0 lop_b lon_b en bbp bbn outp outn mixer_unit

.control
set num_threads=1
* stop on the 30th LO period, written out because control lines take no expressions
tran 2p 3.278688524590164e-08 0 5p
let iout = i(voutp) - i(voutn)
let idd = -i(vdd)
let vbb = v(vbb)
wrdata conversion_gain.txt iout idd vbb
.endc
.end
