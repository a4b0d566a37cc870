* device_data: operating point, gate capacitance and drain noise of one sg13_hv device over drain current
* python -m misolt.measure.device_data fills the capitalised fields between at signs, one run per device and corner.

.lib cornerMOShv.lib @MODEL@
.temp @TEMP@

* one device with source and bulk grounded; out carries its drain current at 1 V/A, positive for both kinds
.subckt probe gate out supply length=1u
VSENSE supply drain 0
HSENSE out 0 VSENSE @SIGN@
XM drain gate 0 0 sg13_hv_@DEVICE@ w=@WIDTH@u l={length} ng=@FINGERS@
.ends

VDRAIN supply 0 @DRAIN@

* sweep copies, one per length, on one gate
VSWEEP sweep 0 0
@SWEEP_COPIES@

* point copies, one per length and current density, each gate at 0 V until the sweep has placed it
@POINT_COPIES@

.control
set num_threads=1
set numdgt=10

* gate voltage of each point, read from the sweep
dc vsweep 0 @GATE_END@ @GATE_STEP@
@PLACE_GATES@

* operating point and gate capacitance of every copy at once
op
@READ_OP@
ac lin 1 @CAPACITANCE_HZ@ @CAPACITANCE_HZ@
@READ_AC@

* drain noise with the model's flicker source apart, and the gate-referred noise
@READ_NOISE@
.endc
.end
