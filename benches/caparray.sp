* caparray: extracted capacitance of each capacitor of the reference array
* One copy of the array per capacitor: that capacitor's bottom net carries the
* AC drive, every other port sits at an AC ground, and the current into the
* top net gives the capacitance between the two plates alone.

.param vbias = {vdd/2}
.param freq = 1e6

* CU driven
XU TU BUU B1U B9U 0 caparray_ref
VTU TU 0 {vbias}
VBUU BUU 0 {vbias} AC 1
VB1U B1U 0 {vbias}
VB9U B9U 0 {vbias}

* C1 driven
X1 T1 BU1 B11 B91 0 caparray_ref
VT1 T1 0 {vbias}
VBU1 BU1 0 {vbias}
VB11 B11 0 {vbias} AC 1
VB91 B91 0 {vbias}

* C9 driven
X9 T9 BU9 B19 B99 0 caparray_ref
VT9 T9 0 {vbias}
VBU9 BU9 0 {vbias}
VB19 B19 0 {vbias}
VB99 B99 0 {vbias} AC 1

.control
ac lin 1 1e6 1e6
let cu_ff = imag(i(vtu)) / (2 * pi * 1e6) * 1e15
let c1_ff = imag(i(vt1)) / (2 * pi * 1e6) * 1e15
let c9_ff = imag(i(vt9)) / (2 * pi * 1e6) * 1e15
echo "cu_ff = $&cu_ff"
echo "c1_ff = $&c1_ff"
echo "c9_ff = $&c9_ff"
.endc
.end
