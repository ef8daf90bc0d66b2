Design review
=============

Before design work, concrete cases were worked through the plan by hand and
with a small-signal model (no SPICE was run then). The table keeps each fault
that was shown, the fix that the plan took, and the test or run that covers
it with its result. R1 to R8 and C1 give the result of the first cut's
``signoff run`` on the schematic. R9 to R16 were found after the first cut
landed, and their results come from the second cut's ``signoff run`` of
signoff/schtill.toml in CI, with the amplifier, the feedback stage, the
capacitors and the pass device taken from their extracted layouts, unless the
entry names another run. The README gives the second cut's figures for every
row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, and the result now
   * - R1
     - At the enable edge stage 1 is steered and the stage-2 sink pulls G to
       GND, so the pass device charges 100 pF at tens of V/us and VOUT
       overshoots to about 1.75 V at tt, 1.8 V.
     - high
     - An unbiased slope clamp (Csc 1 pF into an NMOS diode mirrored 1:10 into
       a PMOS that lifts G). The first cut adds a clamp on N1, because the
       slope clamp alone still let VOUT reach 1.78 V (design notes).
     - startup bench at every corner and both loads. At tt the peak is
       1.217 V (no load) and 1.214 V (10 mA), settled in 9.6 and 10.6 us.
       Every first enable stays below 1.24 V; the 1.331 V at ss_cold comes from
       the re-enable case C1.
   * - R2
     - Cm into the mirror node X leaves N1 with only the stage-2 gate, and
       the Miller loop through Cm has right-half-plane poles at 6 to 30 MHz.
     - high
     - C_N1 from N1 to VIN. The first cut keeps C_N1 (8 pF) and also raises
       the mirror's gm at X with 4 uA per branch, so the Cm path stays
       capacitive past the main loop's crossing.
     - loop bench, both probes, every corner. At tt the VPT probe reads 78
       degrees at zero load and 60 degrees at 1.13 mA, and the FB probe 72
       and 75 degrees. The reg run no longer rings.
   * - R3
     - With the pass device saturated at 1.8 to 2.5 V, the inner pair has a Q
       of 6 to 11 at 1 mA and 10 mA.
     - high
     - Size the feedback stage for a Q of 1 or less. The first cut adds a
       passive 4 pF Miller capacitor across the pass device, because no
       fixed sizing of the feedback stage alone covered the pass device's gm
       from zero load to 10 mA (design notes).
     - loop bench at all 21 loads. The least VPT margin is 57.9 degrees at
       tt (at 546 uA) and 45.3 degrees at ff_cold, 2.5 V. The FB probe finds no complex
       pair near its crossing, so no Q is printed.
   * - R4
     - An extractor that takes the first crossing and adds 180 degrees
       reports 83 degrees for a loop whose worst crossing has -30 degrees.
     - high
     - Two Tian probes, phase normalised to (-360, 0], the least margin over
       every crossing, and a failure when the sweep ends too soon.
     - pytest on the loop code: the three-crossing case reports -30.0
       degrees, the wrapped phase 93.7 degrees, and every broken input
       exits non-zero. Both probes print margins at each load.
   * - R5
     - The first estimates put the main loop's crossing at 2.3 to 4.5 MHz,
       above the 2 MHz target.
     - medium
     - Stage-1 tail 4 uA, Cm 4.5 pF, Rf 100 kOhm, stage 2 30 uA.
     - loop bench, FB probe. The crossing is now far lower than planned,
       96 kHz at tt and 114 kHz at ff_hot (zero load), because the degenerated
       stages were needed for zero-load stability. This costs supply
       rejection at 10 kHz (listed as unmet).
   * - R6
     - At ss and 2.5 V with EN at 1.08 V a CMOS gate on VIN reads EN low.
     - medium
     - A ground-referenced EN input with a trip point of 0.6 to 0.9 V at any
       VIN.
     - Scratch runs of the bias block put the trip points between 0.652 and
       0.842 V at all five corners at 1.5 and 2.5 V. The reg and startup
       runs at ss_cold with vdd = 2.5 V are listed below.
   * - R7
     - A start-up time built from last-crossing measures fails when there is
       no overshoot, and device currents fail because devices are renumbered.
     - medium
     - Last exit from the band (0 if never left), a run that ends outside the
       band fails, and the bias current is read across the bias resistor.
     - bias_start reads 0 us and 0.71 to 1.38 uA at every corner. startup
       reads 9.6 us at tt on a response that peaks 17 mV above its final
       value.
   * - R8
     - A limit cycle can average to 1.200 V, and iq or psr can read well with
       the bias stuck at zero or EN read low.
     - medium
     - reg prints both its lowest and highest output, and iq, psr, step and
       startup void the run when VOUT is outside 1.164 to 1.236 V.
     - One run each outside CI at tt. With the start-up device removed from
       the bias block, iq was voided but psr ran, because an AC bench starts
       from a DC operating point that finds the running state; start-up is
       covered by bias_start, iq, startup and reg. With EN inverted in front
       of the bias block, iq and all three psr runs were voided.
   * - C1
     - Re-enabling at 2.5 V with VOUT partly discharged to 0.8 V: the slope
       clamp's diode starts from below 0 V, so VOUT could pass 1.32 V before
       the clamp acts.
     - high
     - The startup bench now drops EN at 25 us and raises it again at 30 us,
       when the no-load output has fallen to about 0.8 V, and vout_peak_v
       includes that second peak.
     - startup bench at every corner. At tt the re-enable peaks at 1.200 V.
       At ss_cold it peaks at 1.331 V, which is listed as unmet; the design
       notes give the cause and the two attempts so far.

Second round
------------

R9 to R12 were found by simulating the first cut. R13 to R16 came from a
review of the revised plan by hand calculation and small numerical models,
each checked against the first cut's loop data before it was taken.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, and the result now
   * - R9
     - At 10 mA, tt, the FB probe crosses at 93 kHz at every load, and with
       the main loop broken the output follows a 10 kHz ripple at +0.4 dB, so
       rejection is the loop gain at 10 kHz alone (18.6 dB at tt, 16.4 dB at
       ss_hot, 1.5 V, against 36 dB).
     - high
     - A 1:600 sense device whose current is mirrored into the stage-1 tail
       and the mirror, a fixed 20 uA stage 2, and C_N1b switched off N1 above
       about 1 mA (design notes).
     - psr at every corner and supply. It is met at 2.0 and 2.5 V everywhere
       and at 1.5 V at ss_cold and ff_cold, and misses at 1.5 V at ss_hot
       (26.4 dB), ff_hot (28.5 dB) and tt (35.6 dB), where the open loop
       amplifies the ripple. Listed in signoff/pending. The loop bench prints
       the FB crossing and the 10 kHz gain at 10 mA.
   * - R10
     - From zero load to about 90 uA the VPT return ratio passes -180
       degrees with gain above 0 dB, so the loop is conditionally stable
       there.
     - medium
     - Shown harmless by a large-signal step inside the region.
     - light_step bench (0 to 100 uA and back, 100 ns edges) with its own
       row light_load_step_settling, at most 10 us at every corner. Met, 2.96
       us at worst (ss_hot) with 25 to 58 mV of deviation.
   * - R11
     - A supply ramp with EN tied to VIN lets the output follow the supply
       well past 1.32 V before the loop takes over (1.59 V on a 10 us ramp at
       tt).
     - high
     - An undervoltage hold in schtill_bias on an 8 us filtered copy of VIN,
       so a fast ramp ends before the regulator is let go and a slow one is
       followed.
     - startup bench, 10 us and 200 us ramps at no load and 10 mA, counted in
       vout_peak_v. Every ramp stays below 1.32 V at every corner, 1.273 V at
       worst. The no-load re-enable is not a ramp case and still misses (1.499
       V at ss_cold), listed in signoff/pending.
   * - R12
     - With EN low and no load at ss_cold and ff_cold the operating point
       fails without rshunt and starts VOUT at 0.21 V.
     - medium
     - A switch to a rail on every node that only off devices held in
       shutdown (table in the design notes). rshunt and the raised itl1 and
       itl2 are removed from the options.
     - startup's EN-low hold at every corner without the options: converged
       and VOUT below 50 mV. The psr and loop decks find their regulating
       operating point by a 100 us transient, because Newton and stepping can
       end with the regulator off.
   * - R13
     - Rejection at 10 kHz is at most the crossing over 10 kHz, and at ss_hot,
       1.5 V, 10 mA the pass device in triode leaves G at the stage-2 sink's
       floor, which halves stage 2's gain.
     - high
     - Crossing at least 1 MHz at ss_hot, 40 dB at 10 kHz, 46 dB DC gain, G at
       0.3 V or more; the pass device is widened to 1800 um.
     - loop bench at 10 mA. At ss_hot G sits at 0.43 V (scratch operating
       point of the schematic), but the crossing is 0.861 MHz, the 10 kHz gain
       38.39 dB and the DC gain 43.67 dB, all short of the targets. At the
       other corners the crossing is 1.04 to 1.32 MHz and the 10 kHz gain 41.5
       to 44.7 dB.
   * - R14
     - The error amplifier's pair p2 = gm2 Cm / (C_N1 C_Me) does not move with
       load, so a tracking tail alone gives about 28 degrees at 10 mA.
     - high
     - Stage 2 at 20 uA without degeneration, and C_N1 reduced to 3 pF above
       about 1 mA by the switch, while 8 pF stays at light load for zero-load
       stability.
     - loop bench, FB probe at every load and corner, own row
       main_loop_phase_margin (at least 45 degrees). Met, 46.71 degrees at
       ff_cold, 10 mA (CI run at 96274f9).
   * - R15
     - At ss_hot, 1.5 V, 10 mA the sense copy reads about 1.4 times high
       where the pass gm is lowest.
     - medium
     - The over-reading is bounded and the margin shown rather than held
       near VOUT by a servo. The 1800 um pass device keeps more Vsd headroom
       in its gate drive, and the copy now reads 1:515 at ss_hot, 1.5 V,
       against 1:556 at tt (1.08 times high), from a scratch operating point
       of the schematic at 10 mA.
     - loop bench at ss_hot, 1.5 V: the FB probe's margin at 10 mA is 53.78
       degrees (CI run at 0de1b2d), 53.48 degrees in the CI run at 96274f9.
   * - R16
     - A sense current in the stage-2 sink is positive feedback at G with a
       local gain near 85.
     - medium
     - Not used. Stage 2 has a fixed bias, and the sense current goes only
       into the stage-1 tail, the mirror and the C_N1b switch.
     - netlist: xsink in schtill_ea is biased from NB alone (read in the
       netlist).

Third round
-----------

R17 to R20 were found by scratch runs on copies of the drawn second cut, and
R21 to R25 by a review of the plan for closing rows 3, 4 and 5, by hand
calculation, each checked against the measured figures before it was taken.
None of their fixes is built yet. The last column gives what covers each one
now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, and the result now
   * - R17
     - Row 4 at ss_hot, 1.5 V, 10 mA: the 40/8 um mirror leaves the VREF-side
       pair device about 0.15 V of Vds, so its current follows VIN through X.
     - high
     - Stage-1 headroom, for example the mirror at 80/4 um, with the mismatch
       rows run again.
     - psr at every corner and supply. Not built; 26.4 dB at ss_hot, 1.5 V,
       listed in signoff/pending.
   * - R18
     - A re-enable from about 0.8 V at ss_cold overshoots, because N1 rests
       at VIN in shutdown and stage 2 is still off when G is pulled down.
     - high
     - A soft-started reference inside the error amplifier with an output
       discharge in shutdown, or another way that holds every state.
     - startup bench, re-enable after 1.5 us off at no load. Not built;
       1.431 V at ss_cold, listed in signoff/pending.
   * - R19
     - Row 3 at ss_hot: only about 10 uA pulls G down on the rising edge and
       5 to 11 uA lift it on the falling edge.
     - high
     - Large-signal help on each edge that leaves the small-signal loop alone.
     - step at every corner. Not built; 184.3 mV (falling edge) at ss_hot,
       listed in signoff/pending.
   * - R20
     - A shutdown with a soft-start capacitor failed its operating point at
       ss_cold, 10 mA, and the first enable never started.
     - medium
     - Every added node keeps a defined level in shutdown.
     - startup's EN-low operating point at every corner. No soft start is
       built; every EN-low operating point converges.
   * - R21
     - A stage-2 sink that follows the load has a second stable state with G
       at 0 V and VOUT at VIN.
     - high
     - Cap the tracking share, or act only on edges, and start a case from
       that state.
     - No tracking sink is built; xsink is biased from NB alone (read in the
       netlist).
   * - R22
     - A pull-down at G with a standing bias is a linear Miller path that
       pulls p2 toward 0.3 MHz.
     - high
     - A one-sided dip detector whose output is off at rest.
     - Not built; row 3 stays listed.
   * - R23
     - A tracking sink lowers N1 and eats the headroom that R17 restores.
     - medium
     - Judge rows 3 and 4 on one combined copy.
     - Not built; rows 3 and 4 stay listed.
   * - R24
     - A G-controlled sink's negative conductance at 1 mA is missing from the
       model.
     - medium
     - Model any G-controlled sink.
     - model bench, row 7. No such sink is built; 0.37 degrees at worst.
   * - R25
     - A soft-start capacitor emptied to GND loads the reference pin in
       shutdown.
     - medium
     - Open the reference path in shutdown and state the discharge.
     - No soft start is built, so the VREF pin has no DC path (read in the
       netlist of schtill_ea).
   * - G1
     - Broken at G, zero load at ss_hot read 29.7 degrees: the pass-gate
       pole from Cc's Miller conductance followed the divider's 20 uA.
     - high
     - Divider at 50 uA.
     - loop_g, row gate_phase_margin: 49.53 degrees worst.
   * - S1
     - With EN tied to VIN, ss_cold started 45.7 us after the supply: an 8 us
       filter approached a trip 0.09 V under the 1.5 V rail.
     - high
     - 1 us filter.
     - startup_supply, row supply_startup_time: 13.02 us worst.
   * - S2
     - The rise detector held ramps to 2.5 V just above 45 mV/us until they
       ended: 29.99 us at ff_cold.
     - high
     - Detector threshold raised, then the detector removed (S3).
     - startup_supply_slow: 8.28 us worst.
   * - S3
     - Ramps to 2.5 V with ss and tt devices started up to 32 us late: held
       until they ended, or followed high through Cm's current mirrored into
       N1.
     - high
     - C_N1a to GND; no rise detector.
     - schtill_supply_ramps rows: 9.90 us worst.
   * - D1
     - The documents called the VPT margin every loop's phase margin, but Cc
       and Cf stay closed there and its light-load return ratio has a
       right-half-plane pole.
     - medium
     - Give row 2 at G.
     - README and datasheet tables, read after the CI run.
