Transmission gate bench (tgate)
===============================

The tgate bench measures the on-resistance of ``tgate_ref``, the reference
instance of the transmission gate, with the gate closed (PH at VDD, PHB at 0).
Two sources of 0.5 mV in series hold A and B 1 mV apart around the input
voltage, and the current that returns through them gives R_on. The deck sweeps
the input over VCM ± 0.75 V with VCM = VDD/2 and prints R_on at the low end, in
the middle and at the high end. The post script holds the worst of the three
against the tgate_ron row (at most 1500 Ω) and prints the ratio of the largest
to the smallest.

Until the primitive lands, we run the bench on a provisional schematic of our
own with one sg13_hv_nmos (W = 4 µm) and one sg13_hv_pmos (W = 10 µm), both
L = 0.45 µm in two fingers, bulks on VSS and VDD. It is not part of the
repository, and the tgate_ron row stays on the pending list.

On-resistance
-------------

.. image:: tgate_ron.png
   :alt: R_on against the input voltage at tt, ss and ff

.. list-table:: R_on of the provisional schematic (Ω)
   :header-rows: 1

   * - Corner
     - Low end
     - Middle
     - High end
     - Worst of the three
     - Peak of the sweep
   * - tt, 3.3 V, 27 °C
     - 485.0
     - 646.1
     - 845.5
     - 845.5
     - 882.7 at 2.30 V
   * - ss, 3.0 V, 85 °C
     - 690.6
     - 1133.1
     - 1138.5
     - 1138.5
     - 1382.7 at 1.97 V
   * - ff, 3.6 V, −40 °C
     - 325.7
     - 372.7
     - 542.4
     - 542.4
     - 542.4 at 2.55 V

The figures come from ``python3 scripts/tgate_ron_sweep.py`` at commit 1f88624
on the provisional schematic, which also drew the plot. ``signoff sim`` of the
tgate bench on the same schematic, with a configuration outside the repository
that adds the cell, printed the same three figures at each corner.

Note that at ss the sweep peaks between the middle and the high end, where
both devices are weak, and the peak is about 21 % above the worst of the three
figures. The bench prints it as ron_peak_ohm, but the tgate_ron row holds
ron_max_ohm, the worst of the three.

Hand checks
-----------

``tests/test_tgate_hand.py`` runs two decks on the kit's devices at the
reference sizes, at tt, 3.3 V and 27 °C with the input at 1.65 V.

.. list-table:: On-resistance at VCM
   :header-rows: 1

   * - Method
     - R_on (Ω)
     - Against dV/dI
     - Bound
   * - dV/dI of the same deck
     - 646.1
     -
     -
   * - 1/(gds_n + gds_p) from the model's operating point
     - 646.7
     - 0.999
     - ± 2 %
   * - square law
     - 639.9
     - 1.010
     - ± 25 %

The square law uses the model's threshold voltages at the bias (0.912 V for
the NMOS, 1.195 V for the PMOS, both with the body effect) and a kp for each
device taken from the model in the linear region at |VGS| = 1.65 V,
|VDS| = 50 mV and zero bulk bias (1.689e-4 A/V² and 4.50e-5 A/V²). For
comparison, the NMOS's zero-field value from the model card (uo times
εox/tox) is 2.17e-4 A/V².

.. list-table:: Charge left on a 1 pF hold capacitor as the gate opens (2 ns edges)
   :header-rows: 1

   * - Quantity
     - Charge (fC)
   * - NMOS alone, PMOS held off, simulated
     - −6.123
   * - gate overlap after the channel has gone, Cov (Vin + Vt) with Cov = 1.398 fF
     - −3.582
   * - half the NMOS channel, W L Cox (VDD − Vin − Vt)/2 with tox = 7.4256 nm
     - −3.089
   * - whole gate, simulated
     - +2.579

With the overlap share taken off, the NMOS leaves 0.82 times half its channel
charge on the hold capacitor, and the bound is a factor of 1.5 either way. The
half split holds for an edge that is fast against the channel. A 2 ns edge onto
1 pF is not quite that fast, so somewhat less than half reaches the hold side.
In the whole gate the PMOS's holes outweigh the NMOS's electrons at VCM.
