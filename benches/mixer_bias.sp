Bias cell common mode

* bias cell on its own supply, from an ideal 10 uA sink
VBIAS vbias 0 {vdd}
IREF iref 0 10u
XBIAS vbias 0 iref vcm mixer_bias

.control
set num_threads=1
op
let vcm_v = v(vcm)
let bias_idd_ua = -1e6 * i(vbias)
echo "vcm_v = $&vcm_v"
echo "bias_idd_ua = $&bias_idd_ua"
.endc
.end
