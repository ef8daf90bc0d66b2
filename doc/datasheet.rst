schtill datasheet
=================

schtill is a 1.2 V, 10 mA low-dropout regulator for IHP SG13G2 that needs no
external capacitor. It runs from a 1.5 to 2.5 V rail and is stable with
100 pF of on-chip load from zero load to full load over -40 to 85 C. It is
meant for the synthesizer and LNA supplies of a 2.4 GHz radio whose rail is
shared with digital logic.

Three figures of the specification are not met yet. They are listed at the
end.

Pins
----

=====  ==========================  ==================================================
pin    range                       notes
=====  ==========================  ==================================================
VIN    1.5 to 2.5 V                supply
GND    0 V                         ground and substrate
EN     low 0 to 0.3 V,             trip point 0.65 to 0.85 V with about 40 mV of
       high 1.08 V to VIN          hysteresis, may be tied to VIN
VREF   1.0 V                       from a bandgap through 10 kOhm, draws no DC current
VOUT   1.2 V, 0 to 10 mA           1.2 x VREF, load 100 pF on chip
=====  ==========================  ==================================================

With EN low the regulator draws no bias current, holds its pass gate at VIN
and leaves VOUT to the load.

Operating conditions
--------------------

================  ============================
supply (VIN)      1.5 to 2.5 V
temperature       -40 to 85 C
load current      0 to 10 mA
load capacitance  100 pF (cap_cmim)
reference         1.0 V through 10 kOhm
================  ============================

Electrical characteristics
--------------------------

The figures come from the CI run of commit 80db557 on a clean clone
(``.ci/run``, which runs ``signoff run signoff/schtill.toml``), on five
corners: tt (1.8 V, 27 C), ss_cold (1.5 V, -40 C), ss_hot (1.5 V, 85 C),
ff_cold (2.5 V, -40 C) and ff_hot (2.5 V, 85 C). The amplifier, feedback
stage, compensation capacitors and pass device are taken from their
extracted layouts (capacitance only), the bias block and divider from their
schematics (view "extracted" below). The starts after ramps to 2.5 V with ss
and tt devices come from ``make crossings`` at 1d2234e (below).
Typical is the tt value, minimum and
maximum are over the five corners. The model's figures come from the model
bench of the same run. Row 2 of the specification is the phase margin with
every loop broken at the pass gate G. The VPT probe leaves Cc and Cf closed,
and at light load the VPT return ratio has a right-half-plane pole, so its
margin there is not a phase margin.

.. list-table::
   :header-rows: 1
   :widths: 22 24 8 8 8 12 10

   * - figure
     - condition
     - min
     - typical
     - max
     - limit
     - view
   * - output voltage
     - 1 mA, after enable
     - 1.198 V
     - 1.199 V
     - 1.199 V
     - 1.164 to 1.236 V
     - extracted
   * - output voltage over load and line
     - 0 to 10 mA, VIN 1.5 and 2.5 V
     - 1.194 V
     - 1.196 V
     - 1.199 V
     - 1.164 to 1.236 V
     - extracted
   * - output voltage with mismatch
     - as above, 20 fixed-seed samples at each corner
     - 1.185 V
     -
     - 1.212 V
     - 1.164 to 1.236 V
     - extracted
   * - phase margin with every loop broken at G
     - zero load and 20 loads to 10 mA
     - 49.5 deg
     - 64.3 deg
     -
     - at least 45 deg
     - extracted
   * - margin at the VPT probe (pass device's drain, Cc and Cf closed)
     - zero load and 20 loads to 10 mA
     - 47.6 deg
     - 59.9 deg
     -
     - at least 45 deg
     - extracted
   * - phase margin, main loop (FB probe)
     - zero load and 20 loads to 10 mA
     - 46.9 deg
     - 48.9 deg
     -
     - at least 45 deg
     - extracted
   * - load-step deviation
     - 0 to 10 mA and back, 1 us edges
     -
     - 140 mV
     - 184 mV
     - at most 180 mV
     - extracted
   * - load-step settling to 1%
     - as above
     -
     - 1.67 us
     - 1.78 us
     - at most 10 us
     - extracted
   * - light-load step settling to 1%
     - 0 to 100 uA and back, 100 ns edges
     -
     - 0.41 us
     - 1.41 us
     - at most 10 us
     - extracted
   * - supply rejection at 10 kHz
     - 10 mA, VIN 1.5, 2.0 and 2.5 V
     - 26.5 dB
     - 36.5 dB at 1.5 V, 53.7 dB at 2.0 V
     -
     - at least 36 dB
     - extracted
   * - supply rejection at 1 MHz
     - 10 mA, VIN 1.5, 2.0 and 2.5 V
     - 11.9 dB
     - 17.1 dB at 1.5 V
     -
     - at least 20 dB (stretch)
     - extracted
   * - start-up time to 2%
     - EN edge, no load and 10 mA
     -
     - 7.72 us
     - 9.34 us
     - at most 20 us
     - extracted
   * - start-up time to 2% after the supply
     - EN tied to VIN, 1 us and 10 us ramps, from VIN reaching 1.5 V; EN edge 15 us after a ramp
     -
     - 7.74 us
     - 13.02 us
     - at most 20 us
     - extracted
   * - start-up time to 2% after a slower supply ramp
     - EN tied to VIN, 30, 40, 50 and 55 us ramps, from VIN reaching 1.5 V
     -
     - 0.36 us
     - 8.28 us
     - at most 20 us
     - extracted
   * - start-up time to 2% after a ramp to 2.5 V, ss and tt devices
     - EN tied to VIN, 25 to 80 us ramps, from VIN reaching 1.5 V, at 2.5 V, -40 and 85 C
     -
     -
     - 9.90 us
     - at most 20 us
     - extracted
   * - start-up peak
     - EN edge, re-enable after 5 us and after 1.5 us
     -
     - 1.278 V
     - 1.431 V
     - at most 1.32 V
     - extracted
   * - start-up peak after the supply
     - 1 to 200 us ramps with EN tied to VIN, EN edge after a ramp; 25 to 80 us ramps to 2.5 V with ss and tt devices
     -
     - 1.255 V
     - 1.299 V
     - at most 1.32 V
     - extracted
   * - quiescent current
     - no load, tt
     -
     - 91.1 uA
     -
     - at most 120 uA
     - extracted
   * - model phase-margin error
     - VPT probe, 1 mA
     -
     - 0.25 deg
     - 0.36 deg
     - at most 6 deg
     - model and extracted
   * - supply rejection at 1 MHz, model
     - 10 mA, at each corner's supply
     - 8.4 dB
     - 20.5 dB
     -
     - at least 20 dB (stretch)
     - model

Typical curves
--------------

The curves are drawn by ``make plots`` (``python3 -m schtill.plots``) from the
run folders of a sign-off run. By default it reads build/signoff/schtill, and
for a bench that has no folder there it reads the folder that ``signoff sim``
leaves for that bench (build/signoff/schtill.sim.step for the step bench). The
view is read from the netlists of each run, and "extracted" has the same
meaning as in the table above.

Loop margins against load
~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: img/pm_load.png
   :width: 100%

   Phase margin with every loop broken at G (left, row 2) and margin at the
   VPT probe (right) against load at the five corners, with zero load at the
   left edge, from the loop_g and loop benches of the CI run at 1d2234e on the
   extracted view. The least margin at G is 49.5 deg at ss_cold, 10 mA. At
   light load the VPT return ratio has a right-half-plane pole, so its margin
   there is not a phase margin.

Main loop Q against load
~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: img/q_load.png
   :width: 100%

   Q of the main loop's complex pair (FB probe) against load at the five
   corners, from the loop_fb bench of the CI run at 1d2234e on the extracted
   view. A load whose non-dominant poles are real has no pair and is
   left out.

Load step
~~~~~~~~~

.. figure:: img/load_step.png
   :width: 100%

   Output during the 0 to 10 mA load step with 1 us edges at tt and ss_hot,
   from the step bench of the CI run at 1d2234e on the extracted view.

For bursts of the synthesizer (3 mA) and the LNA (7 mA) with 100 ns to 1 us
edges, runs/burst_load.md gives the model's deviation and settling per edge
at every corner (``make record-burst`` at fde4e25). Every edge settles to 1%
before the next one. Between 3 and 10 mA the largest deviation is 143 mV
(ss_hot, 10 to 3 mA in 100 ns). The release from 7 mA to no load in 100 ns
and the step that follows it deviate by up to 303 mV (ss_hot) and settle
within 4.52 us, but the model's G rests on its soft rail at VIN after the
release and the model leaves out the feedback stage's slope clamp, so treat
those two edges as a model figure only.

Supply rejection against frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: img/psr_spectrum.png
   :width: 100%

   Supply rejection against frequency at 10 mA, from ``make record-psr`` at
   fde4e25 (runs/psr_spectrum.md): the Verilog-A model fitted at each corner
   as lines, the transistors at tt (extracted view) at one point per decade as
   markers. At 1 MHz the model gives 8.4 dB (ss_hot) to 21.6 dB (ff_hot), and
   above it the rejection falls to a few dB at every corner, lowest near 10
   to 25 MHz.

The model follows the transistors within 5.3 dB from 10 kHz to 100 MHz at tt,
but reads up to 10.8 dB low at 10 mA below 1 kHz, so use the transistor
figures there.

Start-up
~~~~~~~~

.. figure:: img/startup.png
   :width: 100%

   Output at tt for the EN edges and re-enables, the 10 us supply ramp and the
   200 us supply ramp with EN tied to VIN, at no load and 10 mA, from the
   startup, startup_supply and startup_ramp benches of the CI run at 1d2234e
   on the extracted view.

EN may be tied to VIN, and no delay is needed between the supply and EN. An
undervoltage hold keeps the regulator off while VIN is below its trip
(rising 0.88 to 1.41 V over the corners, with 34 to 61 mV of hysteresis, from
runs of the bias block alone on its schematic). From the trip on, the output
follows a supply ramp of any rate. With EN tied to VIN the output is within
2% within 13.02 us of VIN reaching 1.5 V for ramps of 1 and 10 us (ss_cold,
1 us ramp, no load) and within 8.28 us for ramps of 30 to 55 us to each
corner's supply. For ramps to 2.5 V of 25 to 80 us with slow and typical
devices at -40 and 85 C it is within 9.90 us (ss, 2.5 V, -40 C, 25 us ramp, no load). An EN edge
15 us after a ramp starts as fast as one long after it, and every start after
a supply ramp peaks at or below 1.299 V.

Area
----

=============  =========  ===================
cell           area       size
=============  =========  ===================
schtill_ea     21961 um2  310.2 x 70.8 um
schtill_ccfb   5934 um2   165.4 x 35.9 um
schtill_comp   27729 um2  237.0 x 117.0 um
schtill_pass   5017 um2   166.3 x 30.2 um
=============  =========  ===================

The bias block, the divider and the wiring between the cells are not drawn
yet, so the total area is not known.

Not yet met
-----------

- A load step from 10 mA to zero moves the output by up to 184 mV at ss_hot
  (85 C, 1.5 V), against 180 mV, and the step from zero to 10 mA by 161 mV.
  It stays within 141 mV at the other corners.
- At 1.5 V the supply rejection at 10 kHz is 26.5 dB at ss_hot and 28.6 dB
  at ff_hot, against 36 dB. It is 36.5 dB at tt and at least 39.9 dB at the
  other corners and supplies.
- If you take EN low for only about 1.5 us at no load, the output is still
  near 0.8 V when EN returns, and it then overshoots to 1.431 V at ss_cold
  (1.307 V at ss_hot, 1.278 V at tt). After 5 us low it peaks at 1.300 V at
  ss_cold. A first enable from 0 V and every supply ramp with EN tied to VIN
  stay below 1.32 V at every corner.
- Supply rejection at 1 MHz is 11.9 dB at ss_hot and 17.1 dB at tt, both at
  1.5 V, against the 20 dB stretch goal.
