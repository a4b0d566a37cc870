bitas_lowpass, the elliptic low-pass SC ladder
==============================================

This block is not built yet. There is no schematic, layout, bench or sign-off
configuration for it in the repository, and this page holds only the rules
that its ports and benches must follow once they exist. The rest of the
design is in the architecture, sections The filter block and Verification.

bitas_lowpass is the fifth-order elliptic low-pass SC ladder of the BITAS
paper, built from the prototype CC 052548 (Table III) for a 1.024 MHz clock and
a 20 kHz cutoff. Five stray-insensitive integrators realise the sign-inverted
network of eqs. 8 to 10. Three of them are node integrators (V1′, V3 and V5′,
which drives VOUT), coupled through unswitched capacitors, and two are the
inductor integrators I2 and I4. Each has a folded-cascode OTA, and a
non-overlapping clock generator makes the phases φ1 and φ2 and their early
versions from CLK.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 10 10 80

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 3.3 V nominal, 3.0 V to 3.6 V
   * - VSS
     - ground
     - substrate and ground return
   * - VIN
     - input
     - signal around VCM, 1.5 Vpp full scale, sampled at the end of φ2, just
       after the falling CLK edge. It must be steady from the setup time
       before that edge until the hold time after it.
   * - VOUT
     - output
     - valid at the end of φ2, around the falling CLK edge (window below),
       loaded by 2 pF (the next stage's sampling capacitor)
   * - VCM
     - input
     - analog ground at VDD/2 from the chip's reference buffer (benches use a
       source behind 50 Ω)
   * - IBIAS
     - input
     - 10 µA reference current sunk by the block, counted in the supply
       current
   * - CLK
     - input
     - 1.024 MHz 3.3 V CMOS clock, duty cycle 45 % to 55 %. φ2 follows CLK
       high and φ1 follows CLK low.
   * - RST
     - input
     - active high. While it is asserted, every integrating capacitor is
       shorted and every virtual ground is tied to VCM.

Clock phases
------------

The ladder takes its input and gives its output in the same phase. The
BITAS paper's circuit has an even input and an even output (section IV,
Step 3, the transfer function H^ee), and we read VOUT at the end of φ2, so φ2
is the even phase and VIN is sampled at its end as well. We tie φ2 to CLK high
so that the falling edge is the block's one sampling edge. A source that
updates on the rising edge, such as a DAC clocked by CLK, then has the whole
CLK-high time to settle (at least 439 ns at 45 % duty) less the VIN setup
time. A following stage of the same kind samples VOUT at the same falling
edge.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Timing
     - Value
   * - φ2 (node integrators settle, VIN sampled and VOUT valid at its end)
     - follows CLK high, delayed by the clock generator, less the
       non-overlap gap
   * - φ1 (inductor integrators settle)
     - follows CLK low, delayed by the clock generator, less the
       non-overlap gap
   * - VIN setup time before the falling CLK edge
     - to be measured
   * - VIN hold time after the falling CLK edge
     - to be measured
   * - VOUT valid, before the falling CLK edge
     - to be measured
   * - VOUT held, after the falling CLK edge
     - to be measured

Settling
--------

Every OTA has a settling target in each phase in which its integrator takes
charge, at the shortest window that the duty range leaves for that phase.
That window is about 407 ns (estimate), 45 % of the period less the
non-overlap gap, the early phase and the edges. The node OTAs settle as one
coupled network in φ2, which is shortest at 45 % duty. The inductor OTAs
settle in φ1, which is shortest at 55 % duty, and get a target of their own
there. Both targets together stay within the settling share of the passband
budget (the architecture, section OTA).

Noise
-----

The bench's trrandom sources are white and sized to each OTA's wideband
floor, and a 1024-period record has no bin below 1 kHz, so the noise bench
cannot see the OTAs' flicker noise. The noise figure therefore adds the OTAs'
flicker share in power to the bench's figure. For each OTA, its
input-referred .noise spectrum at the corner, less the wideband floor that the
bench already carries, is taken to VOUT through the z-model's transfer from
that OTA's input, integrated from 1 Hz to 20 kHz and referred to the input
through the passband gain. The OTA share of the noise budget includes this
flicker share.

The flicker share is compared at one point with a time-domain run of the
z-model's recursion driven by 1/f sequences at least 1 s long (2^20 clock
periods), whose lowest bin is 1 Hz. The trnoise study of the gated figure
compares the white part only.

Benches
-------

The benches follow the architecture, section Benches, with these rules added.

- Every bench reads the output sample at the end of φ2, at the falling CLK
  edge.
- The benches take the CLK duty as a parameter. The response and distortion
  benches run at 45 % and at 55 % duty at every corner, as rows of the block's
  own configuration with the limits of the locked passband, stopband and thd
  rows. Each row must hold at both duty limits, so the worse figure is the one
  gated.
- The response bench drives VIN from a held multitone that steps on each
  rising CLK edge, as a DAC clocked by CLK would. The ideal model takes the
  held values, so that a block which samples near the rising edge shows it
  in the passband row.
- A study deck measures the VIN setup and hold times and VOUT's valid window.
  It moves a VIN step toward the falling edge from each side until the
  output samples differ from those of a step well clear of the edge by more
  than 0.1 % of the step.
- The noise bench's post script adds the flicker share before it prints
  input_noise_uvrms, so the locked noise row judges the total.
- Each crossing in the architecture's list (section Specification) runs the
  response, distortion, noise and supply benches at that crossing's own VDD,
  outside CI. A crossing counts as closed only when every row that these
  benches print holds. A miss is mended and kept as a row, or listed in the
  pending list.
