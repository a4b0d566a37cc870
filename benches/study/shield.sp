* shield: coupling from the clock line CLK to each port of the study arrays
* One copy of each study cell. CLK carries the AC drive and every other port
* sits at an AC ground through its own source, whose current gives the
* capacitance from CLK to that port.

* shield_on_m3
X0 TOP_0 BU_0 B1_0 B9_0 VSS_0 CLK_0 shield_on_m3
VTOP_0 TOP_0 0 0
VBU_0 BU_0 0 0
VB1_0 B1_0 0 0
VB9_0 B9_0 0 0
VVSS_0 VSS_0 0 0
VCLK_0 CLK_0 0 0 AC 1

* shield_on_tm1
X1 TOP_1 BU_1 B1_1 B9_1 VSS_1 CLK_1 shield_on_tm1
VTOP_1 TOP_1 0 0
VBU_1 BU_1 0 0
VB1_1 B1_1 0 0
VB9_1 B9_1 0 0
VVSS_1 VSS_1 0 0
VCLK_1 CLK_1 0 0 AC 1

* shield_off_m3
X2 TOP_2 BU_2 B1_2 B9_2 VSS_2 CLK_2 shield_off_m3
VTOP_2 TOP_2 0 0
VBU_2 BU_2 0 0
VB1_2 B1_2 0 0
VB9_2 B9_2 0 0
VVSS_2 VSS_2 0 0
VCLK_2 CLK_2 0 0 AC 1

* shield_off_tm1
X3 TOP_3 BU_3 B1_3 B9_3 VSS_3 CLK_3 shield_off_tm1
VTOP_3 TOP_3 0 0
VBU_3 BU_3 0 0
VB1_3 B1_3 0 0
VB9_3 B9_3 0 0
VVSS_3 VSS_3 0 0
VCLK_3 CLK_3 0 0 AC 1

* shield_off_m3_near
X4 TOP_4 BU_4 B1_4 B9_4 VSS_4 CLK_4 shield_off_m3_near
VTOP_4 TOP_4 0 0
VBU_4 BU_4 0 0
VB1_4 B1_4 0 0
VB9_4 B9_4 0 0
VVSS_4 VSS_4 0 0
VCLK_4 CLK_4 0 0 AC 1

* shield_off_tm1_near
X5 TOP_5 BU_5 B1_5 B9_5 VSS_5 CLK_5 shield_off_tm1_near
VTOP_5 TOP_5 0 0
VBU_5 BU_5 0 0
VB1_5 B1_5 0 0
VB9_5 B9_5 0 0
VVSS_5 VSS_5 0 0
VCLK_5 CLK_5 0 0 AC 1

.control
set num_threads=1
ac lin 1 1e6 1e6
let shield_on_m3_top_ff = imag(i(vtop_0)) / (2 * pi * 1e6) * 1e15
echo "shield_on_m3_top_ff = $&shield_on_m3_top_ff"
let shield_on_m3_bu_ff = imag(i(vbu_0)) / (2 * pi * 1e6) * 1e15
echo "shield_on_m3_bu_ff = $&shield_on_m3_bu_ff"
let shield_on_m3_b1_ff = imag(i(vb1_0)) / (2 * pi * 1e6) * 1e15
echo "shield_on_m3_b1_ff = $&shield_on_m3_b1_ff"
let shield_on_m3_b9_ff = imag(i(vb9_0)) / (2 * pi * 1e6) * 1e15
echo "shield_on_m3_b9_ff = $&shield_on_m3_b9_ff"
let shield_on_m3_vss_ff = imag(i(vvss_0)) / (2 * pi * 1e6) * 1e15
echo "shield_on_m3_vss_ff = $&shield_on_m3_vss_ff"
let shield_on_tm1_top_ff = imag(i(vtop_1)) / (2 * pi * 1e6) * 1e15
echo "shield_on_tm1_top_ff = $&shield_on_tm1_top_ff"
let shield_on_tm1_bu_ff = imag(i(vbu_1)) / (2 * pi * 1e6) * 1e15
echo "shield_on_tm1_bu_ff = $&shield_on_tm1_bu_ff"
let shield_on_tm1_b1_ff = imag(i(vb1_1)) / (2 * pi * 1e6) * 1e15
echo "shield_on_tm1_b1_ff = $&shield_on_tm1_b1_ff"
let shield_on_tm1_b9_ff = imag(i(vb9_1)) / (2 * pi * 1e6) * 1e15
echo "shield_on_tm1_b9_ff = $&shield_on_tm1_b9_ff"
let shield_on_tm1_vss_ff = imag(i(vvss_1)) / (2 * pi * 1e6) * 1e15
echo "shield_on_tm1_vss_ff = $&shield_on_tm1_vss_ff"
let shield_off_m3_top_ff = imag(i(vtop_2)) / (2 * pi * 1e6) * 1e15
echo "shield_off_m3_top_ff = $&shield_off_m3_top_ff"
let shield_off_m3_bu_ff = imag(i(vbu_2)) / (2 * pi * 1e6) * 1e15
echo "shield_off_m3_bu_ff = $&shield_off_m3_bu_ff"
let shield_off_m3_b1_ff = imag(i(vb1_2)) / (2 * pi * 1e6) * 1e15
echo "shield_off_m3_b1_ff = $&shield_off_m3_b1_ff"
let shield_off_m3_b9_ff = imag(i(vb9_2)) / (2 * pi * 1e6) * 1e15
echo "shield_off_m3_b9_ff = $&shield_off_m3_b9_ff"
let shield_off_m3_vss_ff = imag(i(vvss_2)) / (2 * pi * 1e6) * 1e15
echo "shield_off_m3_vss_ff = $&shield_off_m3_vss_ff"
let shield_off_tm1_top_ff = imag(i(vtop_3)) / (2 * pi * 1e6) * 1e15
echo "shield_off_tm1_top_ff = $&shield_off_tm1_top_ff"
let shield_off_tm1_bu_ff = imag(i(vbu_3)) / (2 * pi * 1e6) * 1e15
echo "shield_off_tm1_bu_ff = $&shield_off_tm1_bu_ff"
let shield_off_tm1_b1_ff = imag(i(vb1_3)) / (2 * pi * 1e6) * 1e15
echo "shield_off_tm1_b1_ff = $&shield_off_tm1_b1_ff"
let shield_off_tm1_b9_ff = imag(i(vb9_3)) / (2 * pi * 1e6) * 1e15
echo "shield_off_tm1_b9_ff = $&shield_off_tm1_b9_ff"
let shield_off_tm1_vss_ff = imag(i(vvss_3)) / (2 * pi * 1e6) * 1e15
echo "shield_off_tm1_vss_ff = $&shield_off_tm1_vss_ff"
let shield_off_m3_near_top_ff = imag(i(vtop_4)) / (2 * pi * 1e6) * 1e15
echo "shield_off_m3_near_top_ff = $&shield_off_m3_near_top_ff"
let shield_off_m3_near_bu_ff = imag(i(vbu_4)) / (2 * pi * 1e6) * 1e15
echo "shield_off_m3_near_bu_ff = $&shield_off_m3_near_bu_ff"
let shield_off_m3_near_b1_ff = imag(i(vb1_4)) / (2 * pi * 1e6) * 1e15
echo "shield_off_m3_near_b1_ff = $&shield_off_m3_near_b1_ff"
let shield_off_m3_near_b9_ff = imag(i(vb9_4)) / (2 * pi * 1e6) * 1e15
echo "shield_off_m3_near_b9_ff = $&shield_off_m3_near_b9_ff"
let shield_off_m3_near_vss_ff = imag(i(vvss_4)) / (2 * pi * 1e6) * 1e15
echo "shield_off_m3_near_vss_ff = $&shield_off_m3_near_vss_ff"
let shield_off_tm1_near_top_ff = imag(i(vtop_5)) / (2 * pi * 1e6) * 1e15
echo "shield_off_tm1_near_top_ff = $&shield_off_tm1_near_top_ff"
let shield_off_tm1_near_bu_ff = imag(i(vbu_5)) / (2 * pi * 1e6) * 1e15
echo "shield_off_tm1_near_bu_ff = $&shield_off_tm1_near_bu_ff"
let shield_off_tm1_near_b1_ff = imag(i(vb1_5)) / (2 * pi * 1e6) * 1e15
echo "shield_off_tm1_near_b1_ff = $&shield_off_tm1_near_b1_ff"
let shield_off_tm1_near_b9_ff = imag(i(vb9_5)) / (2 * pi * 1e6) * 1e15
echo "shield_off_tm1_near_b9_ff = $&shield_off_tm1_near_b9_ff"
let shield_off_tm1_near_vss_ff = imag(i(vvss_5)) / (2 * pi * 1e6) * 1e15
echo "shield_off_tm1_near_vss_ff = $&shield_off_tm1_near_vss_ff"
.endc
.end
