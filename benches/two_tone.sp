Power-mixer unit two-tone IMD3

.param tlo={1/915e6}
.param tone_step={915e6/128}
.param vbb_fs=0.38
.param vbb_tone=0.0733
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

* differential baseband about the bias cell's VCM
* Full scale is held for 2 LO periods to settle and 2 to measure. vbb then steps to zero on
* the edge of period 4, where both tones start from zero phase. Each tone is vbb_tone, which
* puts the output's peak envelope 6 dB under the full-scale fundamental at tt (backoff_db
* 6.00). The gain falls towards full scale, so tones of vbb_fs / 4 gave only 3.9 dB. Tones 4
* and 5 steps of 915 MHz / 128 put 2f1-f2 and 2f2-f1 on steps 3 and 6, which DC, the harmonics
* and the second-order products miss. The nearest other product on those steps is of sixth
* order (tones 3 and 4 would give fourth).
VFS vfs 0 pwl(0 {vbb_fs} {4*tlo-edge} {vbb_fs} {4*tlo+edge} 0)
VTONE1 tone1 vfs sin(0 {vbb_tone} {4*tone_step} {4*tlo} 0 0)
VTONE2 vbb tone1 sin(0 {vbb_tone} {5*tone_step} {4*tlo} 0 0)
EBBP bbp 0 vol='v(vcm) + v(vbb) / 2'
EBBN bbn 0 vol='v(vcm) - v(vbb) / 2'

XDUT vdd 0 lop_b lon_b en bbp bbn outp outn mixer_unit

.control
set num_threads=1
* Stop on the 136th LO period: 4 at full scale, 4 to settle the tones and 128 to measure.
* The largest step is 10 ps, twice the conversion-gain bench's, to keep the long window
* affordable. Against 2 ps it moved imd3_dbc by 0.07 dB at tt, 0.04 dB at ff_cold and
* 0.02 dB at ss_cold.
tran 2p 1.4863387978142076e-07 0 10p
let iout = i(voutp) - i(voutn)
let idd = -i(vdd)
let vbb = v(vbb)
wrdata two_tone.txt iout idd vbb
.endc
.end
