* device_data check: one point of the view, sg13_hv_nmos 2 um at ss, by finite difference and a second width
* tests/test_device_data.py fills the gate voltages @LOW@, @GATE@ and @HIGH@ from views/device_data.csv.

.lib cornerMOShv.lib mos_ss
.temp 85
.options reltol=1e-6

VDRAIN supply 0 1.5
VG gate 0 @GATE@ ac 1

* the view's device, 10 um in two fingers
VSENSE supply drain 0
XM drain gate 0 0 sg13_hv_nmos w=10u l=2u ng=2

* four times as wide in fingers of the same width; out4 carries its drain current at 1 V/A
VSENSE4 supply drain4 0
HSENSE4 out4 0 VSENSE4 1
XM4 drain4 gate 0 0 sg13_hv_nmos w=40u l=2u ng=8

.control
set num_threads=1
set numdgt=10

* drain currents at the view's gate voltage and 5 mV either side
op
let id_gate = i(vsense)
let id4_gate = i(vsense4)
print id_gate id4_gate
alter vg dc = @LOW@
op
let id_low = i(vsense)
print id_low
alter vg dc = @HIGH@
op
let id_high = i(vsense)
print id_high
alter vg dc = @GATE@

* whole drain noise of the wide device, no flicker source apart
noise v(out4) vg lin 1 1k 1k
let s_1k = onoise_spectrum
print s_1k
noise v(out4) vg lin 1 1meg 1meg
let s_1meg = onoise_spectrum
print s_1meg
noise v(out4) vg lin 1 2meg 2meg
let s_2meg = onoise_spectrum
print s_2meg
.endc
.end
