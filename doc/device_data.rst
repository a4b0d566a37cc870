Device data of sg13_hv_nmos and sg13_hv_pmos
============================================

The folded-cascode OTA is sized from a table of the two high-voltage devices
that we measure ourselves on the kit's models. Each device stands alone with
its source and bulk grounded and its drain held at 1.5 V (−1.5 V for the
PMOS), and its drain current is set by the gate. For every corner, length and
current density the table gives gm/Id, the intrinsic gain gm/gds, fT, the
white-noise factor gamma and the flicker density per area. The table is
``views/device_data.csv``, written by ``make device-data`` (outside CI), which
runs ``python -m misolt.measure.device_data --out views`` on the deck template
``benches/study/device_data.sp``. The view in the repository was written by
that command at commit cee395f, and a run after the last change to the
generator wrote the same text.

.. list-table:: Conditions
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Devices
     - sg13_hv_nmos and sg13_hv_pmos, W = 10 µm in 2 fingers
   * - Lengths
     - 0.5, 1, 2 and 4 µm
   * - Corners
     - tt (``mos_tt``, 27 °C), ss (``mos_ss``, 85 °C), ff (``mos_ff``, −40 °C)
   * - Bias
     - \|Vds\| = 1.5 V, Vbs = 0
   * - Current density Id/(W/L)
     - 0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1, 2, 5, 10, 20 and 30 µA per square

How it is run
-------------

One ngspice run covers one device kind at one corner. A sweep of the gate in
1 mV steps on one copy per length gives the gate voltage of every current
density (``meas ... when``), and a second copy per point is set to that
voltage. The operating point of these copies gives Id, gm, gds, Vth and Vdsat
(the PSP model's ``vth`` and ``vdss``). An AC run at 100 kHz gives the whole
gate capacitance, overlaps and fringes included, from the gate current with
drain, source and bulk at AC ground. Each copy's drain current is carried to an
output node at 1 V/A, and ``.noise`` reads its density at 1 kHz and 100 kHz
with the contribution of every noise source of the model listed apart.

The white part of the drain noise is what remains once the model's flicker
source is taken out. We first planned to read it where flicker has fallen below
white, at 10 or 20 MHz, but no such frequency exists across the table. The
flicker corner of the short devices at high density lies at 10 to 100 MHz
(about 90 MHz for the PMOS of 0.5 µm at 670 µA), while the long devices at low
density already read 5 % more noise at 10 MHz from the induced gate noise, in
an exploratory sweep from 1 kHz to 1 GHz. The generator
therefore requires the remainder to be the same at 1 kHz and at 100 kHz within
0.5 %, which fails if any 1/f part is left in it (over all 288 points the two
agreed within 1e-5). A point whose current lies more than 0.5 % from its target
also fails the run.

Reading the table
-----------------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Column
     - Meaning
   * - id_per_sq_ua
     - Id/(W/L) in µA as measured, within 0.1 % of the grid value
   * - vgs_v, vth_v, vdsat_v
     - \|Vgs\|, \|Vth\| and Vdsat in V at the point
   * - gm_id
     - gm/Id in 1/V
   * - gm_ro
     - gm/gds
   * - ft_mhz
     - gm / (2π Cgg) in MHz, Cgg the whole gate capacitance
   * - gamma
     - white drain-current density / (4kT gm)
   * - flicker_nv_um
     - flicker density at 1 kHz referred to the gate, times √(W L), in nV/√Hz · µm

Every figure carries four significant digits. For another width, keep the
current per square and scale the current with W/L. The flicker density of a
gate of area A (in µm²) is flicker_nv_um / √A. For example, an input pair whose
flicker is to be 45 nV/√Hz at 1 kHz needs 45/√2 = 31.8 nV/√Hz from each
device, which an sg13_hv_nmos of 2 µm at 0.2 µA per square (740 nV/√Hz · µm)
reaches with about 540 µm² of gate.

Gamma includes every white source of the model at W = 10 µm in two fingers,
and the model's gate and bulk resistances add noise that does not scale with
width. They add 0.8 % of the white noise of the table's sg13_hv_nmos at 2 µm
and 1 µA per square, and 3.0 % of that of a device four times as wide in eight
fingers, which reads gamma 0.846 against the table's 0.827. The channel sources
alone give 0.821 for both. A wide input device should therefore get its own
``.noise`` with the fingers that the layout draws.

.. image:: device_data_gm_id.png
   :alt: gm/Id against current density at ss for both devices and every length

The figure is drawn from the view by ``scripts/plot_device_data.py``.

First figures
-------------

``python -m misolt.measure.device_data --summary views/device_data.csv`` prints
these figures at ss, 85 °C and L = 2 µm. Figures between rows are
interpolated, log-log in density, and in the logarithm of the figure against
gm/Id. A finer run of 24 densities from 0.3 to 8 µA per square, made once
outside the make target, agreed with the interpolation within 2 mV in Vgs−Vth
and Vdsat and within 3 % in density.

.. list-table:: gm/Id, gamma, flicker and fT at ss, 85 °C, L = 2 µm
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Device
     - Id/(W/L) (µA)
     - gm/Id (1/V)
     - gamma
     - flicker (nV/√Hz · µm)
     - fT (MHz)
     - gm/gds
   * - sg13_hv_nmos
     - 0.1
     - 18.6
     - 0.747
     - 735
     - 36.2
     - 359
   * - sg13_hv_nmos
     - 1
     - 9.78
     - 0.827
     - 773
     - 138
     - 256
   * - sg13_hv_nmos
     - 10
     - 3.87
     - 0.874
     - 846
     - 479
     - 198
   * - sg13_hv_pmos
     - 0.1
     - 13.7
     - 0.899
     - 498
     - 21.6
     - 2956
   * - sg13_hv_pmos
     - 1
     - 6.09
     - 0.990
     - 697
     - 76.9
     - 1555
   * - sg13_hv_pmos
     - 10
     - 2.01
     - 1.07
     - 1297
     - 236
     - 408

An input pair near weak inversion runs at 0.1 to 0.2 µA per square. The NMOS
then gives gm/Id of 18.6 to 16.1 /V at ss and the PMOS 13.7 to 11.2 /V, so the 15 /V that the OTA's white-noise target asks of the
pair at ss is an NMOS figure at L = 2 µm below about 0.25 µA per square. The
maximum gm/Id, at 0.01 µA per square, is 22.8 /V for the NMOS and 19.3 /V for
the PMOS at ss, and 23 to 36 /V at tt and ff over every length.

.. list-table:: Quiet current sources at ss, 85 °C, L = 2 µm
   :header-rows: 1
   :widths: 20 16 16 16 16

   * - Device
     - gm/Id (1/V)
     - Id/(W/L) (µA)
     - Vgs−Vth (V)
     - Vdsat (V)
   * - sg13_hv_nmos
     - 5
     - 5.59
     - 0.386
     - 0.318
   * - sg13_hv_nmos
     - 6
     - 3.67
     - 0.307
     - 0.275
   * - sg13_hv_nmos
     - 8
     - 1.74
     - 0.200
     - 0.217
   * - sg13_hv_pmos
     - 5
     - 1.60
     - 0.327
     - 0.276
   * - sg13_hv_pmos
     - 6
     - 1.04
     - 0.251
     - 0.237
   * - sg13_hv_pmos
     - 8
     - 0.513
     - 0.150
     - 0.192

At 1 kHz the PMOS has the lower flicker per area up to 1 µA per square (498
against 735 nV/√Hz · µm at 0.1 µA per square) and the higher one from 2 µA per
square on, where its flicker grows quickly with current (1297
against 846 at 10 µA per square). Its flicker also rises more steeply towards
low frequency, by about 1.15 decades a decade against 1.0 for the NMOS in the
exploratory sweep, so its advantage at 1 kHz shrinks over a band that starts
at 1 Hz.

Second methods
--------------

``tests/test_device_data.py`` compares each kind of figure with a second
method. All but the one ngspice run read the committed view.

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Figure
     - Second method
     - Result
   * - gm/Id
     - drain currents at the view's gate voltage ±5 mV of sg13_hv_nmos 2 µm at ss, 1 µA per square, in a separate ngspice run (``tests/cases/device_data_check.sp``), central difference
     - 9.775 against 9.776 /V (limit 1 %)
   * - flicker
     - kit notes, Flicker of sg13_hv: sg13_hv_nmos 100 µm / 2 µm at 30 µA, ss, 85 °C, 55.5 nV/√Hz at 1 kHz with a floor of about 14.4, and sg13_hv_pmos 49.9 with about 21.9; the view at 0.6 µA per square divided by √200 against the notes' total less their floor in power
     - 53.8 against 53.6 and 44.9 against 44.8 nV/√Hz (limit 5 %)
   * - flicker
     - the 40 µm device of the same run, from its whole drain noise without the model's source list
     - 773.4 against 773.4 nV/√Hz · µm (limit 2 %)
   * - gamma
     - n/2 in weak inversion, n = 1/(UT gm/Id) at 0.01 µA per square, L = 4 µm, every corner
     - ratios 0.968 to 1.012 (limit 5 %)
   * - gamma
     - 2n/3 in strong inversion at 30 µA per square, L = 4 µm, ss
     - ratios 0.923 (NMOS) and 0.980 (PMOS) (limit 20 %)
   * - gamma
     - the 40 µm device, white = 2 S(2 MHz) − S(1 MHz), which removes a 1/f part
     - 0.846 against 0.827, a listed miss at a 2 % limit (see above)
   * - fT
     - gm / (2π · 2/3 · Cox W L), Cox = 4.65 fF/µm², 30 µA per square, L = 4 µm, every corner
     - ratios 0.859 to 0.975 (limit 15 %)

The kit notes give a white floor 2 to 2.4 times the lone device's. At 30 µA the
table gives 6.8 nV/√Hz for the 100 µm / 2 µm NMOS (gm = 0.349 mS, gamma 0.80)
and 9.3 nV/√Hz for the PMOS (0.225 mS), against about 14.4 and 21.9. The notes
used a common-source bench whose load is not recorded, so the difference is not
explained here. The flicker, which the load does not change, agrees within 0.5 %.
The gm that the notes give at 30 µA (0.37 to 0.45 mS for the NMOS and 0.21 to
0.29 mS for the PMOS over 40/1, 100/2 and 400/4) compares with 0.34 to 0.42 mS
and 0.21 to 0.29 mS from the table.
