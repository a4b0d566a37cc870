OTA noise of bitas_lowpass
==========================

The OTA targets note gave each OTA a white-noise density from one time
constant of its own, a fold of 14 into 0 to fs/2. We replace that fold with
the noise of the phase networks themselves. Each OTA is a transconductor gm
with an input-referred noise voltage e, working in the linear network of the
capacitors that are connected in its phase (``ota.phase_circuit``, with the
2 pF load on VOUT) and a gate capacitance at each virtual ground. The network
leaves noisy values at the end of each phase, and the z-model carries them to
VOUT as it carries the kT/C charges. ``misolt.filter.ota_noise`` holds the
code, and every figure below was printed on commit df44031 by
``python -m misolt.filter.ota_noise --spice build/study/ota_noise`` (the
report) and ``python -m misolt.filter.ota_noise --flicker-time`` (the flicker
study).

Note that those runs took the first capacitor table, levelled for 55 µV of
kT/C alone. The table is now levelled with the OTAs' white noise for 50 µV of
kT/C (``doc/bitas_lowpass.rst``, section Noise analysis), and this page's
white and total figures are to be printed again from it. At commit 8277b1f
the report gives the OTA targets' gm as 0.500, 0.169, 1.052, 0.141 and
0.747 mS, and at the worst crossing at X = 1 a white share of 39.97 µV
without gate capacitance and 34.49 µV with 2 pF, with 49.92 µV of kT/C
(``python -m misolt.filter.ota_noise``, without the ngspice comparison). The
flicker gains without gate capacitance depend on capacitor ratios only and
stay as they are, and with gate capacitance they move in their last digit.

Model
-----

In φ2 the node integrators V1′, V3 and V5′ settle as one network, and I2 and
I4 hold their outputs, which drive the unit branches into V1′ and V3. In φ1,
I2 and I4 settle alone. Every virtual ground keeps its charge through a
phase, so an OTA's noise moves only the charges of the outputs, and each
phase is a state-space model over those charges whose modes are the settling
modes of the OTA targets note. For a white input density S (one-sided,
V²/Hz) the covariance of the node voltages at the end of the phase is the
stationary solution of the Lyapunov equation with S/2 as the two-sided
density.

Three kinds of value are left sampled, and the z-model takes each of them as
it stands in the charge balance of its integrator.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Sample
     - Enters the z-model as
   * - Virtual ground e of a settling integrator (V1′, V3 and V5′ at the end
       of φ2, I2 and I4 at the end of φ1)
     - (switched + held (1 − q)) e in its own integrator, where held is the
       integrating and unswitched capacitance plus the gate capacitance
       (``Network.vg_weights`` with the gate added)
   * - Output of I2 or I4 at the end of φ2
     - its move since the end of φ1, read by the direct unit branches into V1′
       and V3 with their sign and capacitance
   * - The same OTA's virtual ground at the end of φ1
     - taken back from that move, times the hold factor (C_int + C_gate)/C_int,
       because I2 keeps its charge on its integrating capacitor and its gate
       through φ2

The samples of one period are independent of the next when the phase is long
against its modes. The report checks this at every corner. The slowest mode
must decay below 0.01 over the 407 ns settling window. At the corner of the
slowest mode, the sampled variances after a window that starts free of the
noise differ from the stationary ones by 3.2e-6 to 1.2e-5 of the largest.
With the targets' gm and 3 pF at each virtual ground, the slowest φ2 mode at
ss keeps 0.0107 of a state over the window, so those two rows are flagged
and the command exits with status 1. Any gate capacitance slows these gm's
modes past the settling target, and with gm retargeted for the gate
capacitance every row passes.

Flicker lies far below the loops' bandwidth, so a slow e is sampled
unchanged at every virtual ground, and the held output of I2 or I4 moves by
the hold factor times the drift of e over half a period. The flicker gains
therefore follow ``noise.ota_gains`` for V1′, V3 and V5′ (within 1e-6), and
for I2 and I4 they lie about 0.6 % below it in rms gain without gate
capacitance.

An OTA's white density is given as S = X·8kT/gm of its input pair, at the
temperature of the corner. The capacitors take the corner's factor, while the
gate capacitance and the 2 pF load do not. The gm are those of the OTA
targets with I2 and I4 holding in φ2 (0.419, 0.149, 0.927, 0.133 and
0.693 mS), the same at every corner, unless said otherwise.

Hand figures and second methods
-------------------------------

``tests/test_ota_noise.py`` holds the analysis against these.

- One lossy integrator alone. Its virtual ground follows e with
  τ = C_eff/(β·gm), so the sampled variance is S/(4τ) = S·β·gm/(4·C_eff),
  which is 2X·kT·β/C_eff and does not depend on gm. The analysis gives it
  within 1e-9, and its power through the z-model is that of a white sequence
  of that variance through the white gain of ``noise.ota_gains`` within 1e-9.
- I2 and I4 in φ1 have only their integrating capacitor and their switched
  branches (to ground) at the virtual ground and no load, so their sample's
  variance is 2kT/C_switched at X = 1. The held part of the injection and the
  hold correction only shift the output by the sample, which leaves a charge
  of variance 2kT·C_switched, the kT/C of the same branches. With no gate
  capacitance the φ1 share of each equals its own kT/C share within 1e-9
  (25.25 µV for I2 and 23.02 µV for I4 at the worst crossing). A factor of 2
  in the density, the variance or the hold correction would show there.
- ngspice .noise of both phase networks at the worst crossing with 2 pF of
  gate capacitance, a VCCS per OTA and a 1 kΩ resistor as its noise source
  (the other sources near 0 Ω, leaks of 1e15 Ω without noise), integrated
  from 1 Hz to 1 THz. Each node's variance, and each pair's covariance from
  the variance of their difference, agrees with the Lyapunov solution within
  9.12e-5 of the source's largest sampled variance (81 figures, limit 1e-3,
  about 1 s).
- A common factor on every gm leaves the white figure unchanged (within
  1e-9), because S falls as 1/gm while the bandwidth rises as gm.

White noise
-----------

The figures are input-referred, in µV rms from 0 to 20 kHz, against the white
share of 45 µV. The totals add the drawn table's kT/C and the flicker share of
20 µV in power, against 72 µV.

.. list-table:: At the worst crossing (85 °C, cap_bcs), the targets' gm
   :header-rows: 1

   * - X
     - Gate
     - V1′
     - I2
     - V3
     - I4
     - V5′
     - White
     - Total
   * - 1.0
     - 0 pF
     - 18.73
     - 28.40
     - 13.37
     - 25.78
     - 8.80
     - 45.59
     - 74.11
   * - 1.0
     - 1 pF
     - 17.68
     - 25.27
     - 12.14
     - 22.63
     - 7.73
     - 40.87
     - 71.31
   * - 1.0
     - 2 pF
     - 16.92
     - 23.10
     - 11.58
     - 20.53
     - 7.25
     - 37.79
     - 69.58
   * - 1.0
     - 3 pF
     - 16.30
     - 21.49
     - 11.23
     - 19.00
     - 6.98
     - 35.54
     - 68.39
   * - 1.4
     - 0 pF
     - 22.16
     - 33.60
     - 15.82
     - 30.51
     - 10.41
     - 53.94
     - 79.52
   * - 1.4
     - 1 pF
     - 20.92
     - 29.90
     - 14.37
     - 26.78
     - 9.14
     - 48.36
     - 75.85
   * - 1.4
     - 2 pF
     - 20.02
     - 27.33
     - 13.70
     - 24.29
     - 8.58
     - 44.71
     - 73.57
   * - 1.4
     - 3 pF
     - 19.28
     - 25.42
     - 13.29
     - 22.48
     - 8.26
     - 42.05
     - 71.99

.. list-table:: White total at the signed-off corners, the targets' gm
   :header-rows: 1

   * - X, gate
     - tt
     - ss
     - ff
   * - 1.0, 0 pF
     - 39.62
     - 41.30
     - 36.78
   * - 1.0, 2 pF
     - 33.30
     - 35.11
     - 30.49
   * - 1.4, 0 pF
     - 46.88
     - 48.87
     - 43.52
   * - 1.4, 2 pF
     - 39.40
     - 41.54
     - 36.07

The worst crossing is the worst corner for white noise as for kT/C. Without
gate capacitance the OTAs miss their share at X = 1 by 0.6 µV, and at
X = 1.4 by 8.9 µV. Gate capacitance lowers β, and with it 2X·kT·β/C_eff, so
1 pF brings X = 1 within the share and 2 pF brings X = 1.4 to 44.71 µV. It
also slows the modes, and the gm that bring the slowest mode back to 73.6 ns
are 0.472, 0.210, 0.982, 0.196 and 0.761 mS at 2 pF (0.728 mA for the OTAs at
gm/Id = 14.4 /V, against 0.645 mA). With those the white figures move by less
than 0.05 µV (37.77 µV at X = 1 and 44.69 µV at X = 1.4, 2 pF).

I2 and I4 carry the most. Each has its φ1 loop, whose output sees only its
own feedback, and its held output in φ2. At the worst crossing, X = 1 and no
gate capacitance, I2 reads 25.25 µV from φ1 and 12.99 µV from φ2, and I4
23.02 µV and 11.61 µV.

Folds
-----

The fold of the one-time-constant model is 2 f_nbw/fs with f_nbw = 1/(4τ)
and τ = 34.9 ns, which is 14.0 for every OTA. The report gives two figures
for comparison. The first is the variance of the OTA's own sampled virtual
ground over S·fs/2. The second, the effective fold, is the fold that the
one-time-constant model would need to give the OTA's whole power.

.. list-table:: Folds at the worst crossing, targets' gm (own / effective)
   :header-rows: 1

   * - Gate
     - V1′
     - I2
     - V3
     - I4
     - V5′
   * - 0 pF
     - 18.9 / 16.5
     - 20.4 / 18.0
     - 29.0 / 17.3
     - 20.6 / 18.6
     - 23.8 / 17.1
   * - 2 pF
     - 14.7 / 13.4
     - 13.1 / 11.9
     - 19.8 / 12.9
     - 12.6 / 11.8
     - 17.1 / 11.6

The slowest coupled mode is slower than each OTA alone, but the faster modes
of the coupled network (down to 4.4 ns) widen the noise bandwidth of the
virtual grounds, and I2 and I4 settle in φ1 at 24 ns. So the fold is 16.5 to
18.6 rather than 14 without gate capacitance, and the one-time-constant model's
40.40 µV at X = 1 becomes 45.59 µV.

Flicker
-------

The flicker gain of a virtual ground is the rms gain from the OTA's input to
the filter's input that a 1/f density sees over 1 Hz to 20 kHz, the square
root of the input-referred power per K over ln(20 kHz/1 Hz). A pair of
devices of gate area A each reads 2ρ²/A at 1 kHz, with ρ = 55.5 nV/√Hz times
√(200 µm²) = 784.9 nV/√Hz·µm (sg13_hv_nmos of 100 µm by 2 µm at ss and 85 °C,
kit notes). The total area for a flicker total of 20 µV is least when each
pair's area is proportional to its gain.

.. list-table:: Flicker gains and pair areas for 20 µV, worst crossing, 2 pF
   :header-rows: 1

   * - OTA
     - Gain
     - Area per device
     - Pair density at 1 kHz
     - Flicker
     - Cox·W·L per device
   * - V1′
     - 3.285
     - 1166 µm²
     - 32.5 nV/√Hz
     - 10.63 µV
     - 5.42 pF
   * - I2
     - 1.956
     - 694 µm²
     - 42.1 nV/√Hz
     - 8.20 µV
     - 3.23 pF
   * - V3
     - 2.898
     - 1029 µm²
     - 34.6 nV/√Hz
     - 9.98 µV
     - 4.78 pF
   * - I4
     - 1.585
     - 562 µm²
     - 46.8 nV/√Hz
     - 7.38 µV
     - 2.61 pF
   * - V5′
     - 1.911
     - 678 µm²
     - 42.6 nV/√Hz
     - 8.11 µV
     - 3.15 pF

The gains move by at most 1.2 % between 0 and 3 pF (3.281, 1.944, 2.887,
1.572 and 1.905 without gate capacitance). The five pairs take 8258 µm² of
gate in all, against the design review's estimate of about 600 µm² per device
(6000 µm²), because V1′ and V3 see gains of about three. The oxide
capacitance of one device (4.65 fF/µm²) is 2.6 to 5.4 pF. Only part of it
appears at the virtual ground (Cgs is at most 2/3 of it and the tail node
follows part of the gate), but V1′ and V3 will carry more than the 2 pF
assumed so far.

The flicker study runs the z-model recursion M y[n] = N y[n−1] + r[n] driven
by periodic 1/f sequences of 2^20 periods, one for each OTA, at two samples a
period (the ends of φ1 and φ2), with the pair areas above at the worst
crossing and 2 pF. Each bin holds the power of K/f over its own band, cut to
1 Hz to 20 kHz. The recursion runs the record's last stretch first, so its
output is the periodic steady state, and its mean square is the in-band power.
32 runs (seeds 20260301 to 20260332) read 400.40 ± 5.49 µV² (1.37 % at one
sigma) against 400.00 µV² by the analysis and 399.999 µV² expected on the
record's bins, +0.07 sigma, within the 2 sigma bound, in 67 s. The
tests run 32 records of 8192 periods from 125 Hz (about 1 s) with a bound of
3 sigma and 6 %, and a V1′ density doubled in the recursion alone must fail
it.

Density arrays from the OTA benches
-----------------------------------

``ota_noise.input_noise`` takes each OTA's input-referred density as arrays
(frequency in Hz, V²/Hz, white and flicker together, as .noise of the OTA
prints it), its gm and its gate capacitance, and returns the kT/C, white and
flicker powers and the input-referred total at a corner.
``worst_input_noise`` takes the greatest total over a list of corners.

The least density at or above fs/2 is taken as the white floor and folded
through the modes. Above fs/2 the excess over the floor is integrated through
the same modes and taken as white from period to period, which is exact for
a smooth excess over many multiples of fs. Below fs/2 the excess is sampled
unchanged and carried as flicker from 1 Hz to 20 kHz. Above the array's last
frequency the density is taken at the floor, so the array must reach ten
times the corner of the fastest mode (about 360 MHz without gate
capacitance). An array that does not start at or below 1 Hz, that ends short,
whose frequencies do not rise, or whose density is not a positive finite
number anywhere fails, as does a missing or unknown OTA. A flat array gives
exactly the white analysis, and an array of white plus K/f gives the flicker
analysis within 0.5 %.

What the model leaves out
-------------------------

The OTAs are single-pole transconductors without their own poles, input
capacitance to other nodes or output resistance. The switches have no
resistance and the capacitors no bottom-plate parasitics. The gate
capacitance is taken from the virtual ground to AC ground. The noise of the
node OTAs in φ1 is not carried, because nothing samples their outputs at the
end of φ1 and their charge is kept. VOUT is read at the end of φ2 as the
benches read it, so its noise while it is held in φ1 is not counted.

Total with the OTAs' own spectra
--------------------------------

``python -m misolt.filter.noise_total`` (``make noise-total``, outside CI)
runs each filter OTA once per corner in a deck of its own, with its bias cell
and its output shorted to AC ground through 1 F. .noise gives its
input-referred spectrum and its short-circuit output current from 1 Hz to
10 GHz, and AC runs give its transconductance gm_eff at 100 kHz and 10 MHz and
its input capacitance. The OTA then enters the model above as gm_eff with an
input noise density that is the input-referred one below fs/2 and the output
current over gm_eff above it. In the band the loop holds each virtual ground
at the input-referred noise whatever the OTA's transconductance, and above
fs/2 the network sees the output current, which the model's transconductor
turns back into exactly that current. The corners are tt, ss and ff, and the
worst crossing at 85 °C, cap_bcs and 3.0 V with both mos_ss and mos_ff, the
worse of which is judged. The report holds each corner's total against
72 µV and each share against its own budget, and exits with status 1 on any
miss.

The second method builds the φ2 network of the worst crossing from the OTA
subcircuits themselves (one shared bias cell, each virtual ground with a
noiseless 1 GΩ leak to its own output for the DC point, the model's gate
capacitance left to the transistors) and runs .noise at each settling virtual
ground from fs/2 to 10 GHz. The model's power over the same band, each OTA's
density through its response, must agree within a factor of 0.75 to 1/0.75 in
power. ``tests/test_noise_total.py`` holds the readers, the verdict (the worse
crossing in either order, a total or a share just past its budget, a missing
crossing), the ratio limits and the model's band power by hand.

The second method only holds where the OTA is one transconductor up to a few
times the loop's crossover. On the second revision, the two-stage OTA with its
Miller capacitance (commit a706e47, ``make noise-total``), it did not: its
short-circuit transconductance fell to 0.23 to 0.91 of its 100 kHz value at
10 MHz, and the network read 0.375 to 0.624 of the model's power above fs/2.

On the third revision, with no Miller capacitance, gm_eff holds within 0.91 to
0.99 of its 100 kHz value at 10 MHz, but it lags by about 20° there, and the
network first read 2.04 to 2.91 times the model's power with each OTA taken
as its real gm_eff (commit fb0f76f). Most of the excess lay between 10 and
50 MHz, where the loop's second pole at stage 1's output lifts the closed loop,
and where the output noise current referred through a constant gm_eff was
too small. Each OTA's deck therefore also sweeps its complex transconductance
from fs/2 to 10 GHz (the output shorted, as for gm_eff), the model drives the
phase networks with it above fs/2, and the output current above fs/2 is
referred through its magnitude. For white noise at the input of a single loop
with one more pole this changes nothing, as it should, since the noise
bandwidth of ω_u/(s(1 + s/ω_p)) closed is ω_u/4 for any ω_p
(``tests/test_ota_noise.py`` holds that within 0.1 %).

The figures below are from ``make noise-total`` at commit 0d4f105, the
revision on its datasheet (doc/ota_folded.rst) sized for the raised capacitor
table, with that table.

.. list-table:: Input-referred noise, µV rms over 0 to 20 kHz, and the shares
   :header-rows: 1

   * - Corner
     - kT/C (≤ 50)
     - OTA white (≤ 45)
     - OTA flicker (≤ 20)
     - Total (≤ 72)
   * - tt
     - 43.35
     - 29.69
     - 18.22
     - 55.61
   * - ss
     - 45.15
     - 31.18
     - 21.53
     - 58.95
   * - ff
     - 40.28
     - 27.46
     - 14.56
     - 50.87
   * - 85 °C, cap_bcs, mos_ss
     - 49.92
     - 34.16
     - 21.54
     - 64.21
   * - 85 °C, cap_bcs, mos_ff
     - 49.92
     - 34.19
     - 19.95
     - 63.71

Only the flicker share misses, at ss and at the worst crossing.
The second method now agrees: the network reads 1.25, 1.21 and 1.20 times the
model's power above fs/2 at V1′, V3 and V5′, within 0.75 to 1.33, as they did at commit 8be088e with the first table. What is left
lies mostly above 100 MHz, where the tail, M11 and the inverting-side cascode
reach the virtual ground through the pair's own capacitance, which the model
does not carry, so the model's white share may be up to about 10 % low in
amplitude. The shared bias cell gave 1.3 % of V3's power above fs/2 in the
same split at commit fb0f76f. The flicker share comes from the input-referred
spectrum in the band and does not depend on the transconductance.
