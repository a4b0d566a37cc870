* diffpair: systematic input offset and gm of the OTA's input pair at its bias
* Both drains are held at one voltage by ideal sources, the testbench's stand-in
* for the folded cascode's low-impedance folding nodes, and a 60 uA tail sinks
* the common source. The gates sit at VCM +- vdif/2; vdif is swept, and the
* input offset is the vdif at which the two drain currents are equal. The
* slope of their difference there is the pair's gm (that of one side).

.param vcm = {vdd/2}
.param vdrain = {vdd - 0.5}
.param itail = 60u

X1 D1 D2 G1 G2 S 0 diffpair_ref
VD1 D1 0 {vdrain}
VD2 D2 0 {vdrain}
ITAIL S 0 {itail}

VDIF DIF 0 0
BG1 G1 0 V = {vcm} + V(DIF) / 2
BG2 G2 0 V = {vcm} - V(DIF) / 2

.control
set num_threads=1
dc VDIF -20m 20m 0.02m
let idiff = i(vd2) - i(vd1)
let gmd = deriv(idiff)
meas dc offset_v find v(dif) when idiff=0
meas dc gm_s find gmd at=0
meas dc id1_a find i(vd1) at=0
.endc
.end
