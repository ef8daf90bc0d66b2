Design notes
============

Each entry is a failure met while schtill was built, with its cause and the
fix or the reason that it stays open. The first part covers the first cut,
the second part the load-tracking bias and the drawn core. Figures come from
scratch ngspice runs of the schematic unless the entry names a run of
``signoff`` or the extracted cells.

First cut
---------

Loop margins at the VPT probe with the planned sizes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the first estimates (Cm 4.5 pF, C_N1 5 pF, Cf 2 x 1 pF, Rf 100 kOhm,
a 30 uA stage 2) the return ratio at the VPT probe crossed 0 dB between
1.5 and 17 MHz with -60 to -17 degrees at every load from zero to 10 mA.
The cause is the one that the review predicted for high loads (R3), seen at
every load. Above the corner 1/(Ra Cf) of the feedback stage, near 3 MHz,
the stage no longer acts as a capacitor but as a flat transconductance, so
the inner loop (pass device and feedback stage) is a double integrator at its
crossing. The operating point gave gm Rf of only 1.7 to 2.3 for the half-cells
and a Q near 8 at 1 mA.

A fixed feedback stage cannot cover the range. The pass device's gm runs from
about 0.3 mS at zero load (the divider's 10 uA) to about 40 mS at 10 mA, and
the Q of the inner pair grows with it. The fix is a passive 4 pF Miller
capacitor (Cc) from G to VOUT in schtill_comp beside the feedback stage. Cc
has no corner, so it keeps the inner loop single-pole at high load, while the
feedback stage adds its active capacitance where the load is light. The
feedback stage now runs its half-cells at 2 uA with 1:1 outputs, with
Cf 1 pF and Rf 100 kOhm.

Main path over the inner loop at zero load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With Cc in place, zero load and 10 uA still failed. The main path (stage 1,
C_N1, stage 2) and the inner loop cancel near 150 to 400 kHz, which leaves a
notch in the VPT return ratio with extra 0 dB crossings at -30 to -110
degrees. Both paths scale with the pass device's gm, so the notch frequency
does not move with load, but it falls below 0 dB only where that gm is
smallest. The fix lowers gm1 and gm2 without lowering their currents: 100 kOhm
of rppd in each source of the stage-1 pair (0.1 V, which leaves the tail
0.2 V at ss, -40 C) and 20 kOhm in the source of stage 2.

A 50 kOhm stage-2 resistor was tried first. At ss and ff, 85 C and zero load
it held the source of stage 2 0.3 V below VIN, so G could not rise far enough
to shut the pass device off, and VOUT sat at 1.37 V and 2.47 V.

Main loop ringing that the VPT probe did not show
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench then read 57.7 degrees at the VPT probe, but the FB probe gave
5 to 18 degrees at a 160 kHz crossing, and the reg run rang with a 6 us
period. The VPT probe saw the same pole pair only as a negative gain margin.
Cm reached the mirror node X through an impedance of 1/gm of a 1 uA mirror,
so the Cm path stopped being capacitive near gm/Cm, below the main loop's
crossing, and C_N1 alone set N1. The fix runs 4 uA more through both mirror
branches (xbx and xb1 balance each other, so the pair sees no offset), which
raises gm at X five times, and Cm is now 8 pF with C_N1 8 pF. The FB probe
reads 71 to 75 degrees at a 90 kHz crossing. The configuration now holds the
FB probe's worst margin as a row of its own (main_loop_phase_margin), because
the locked row reads the VPT probe only.

Start-up overshoot from a railed N1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the enable edge FB is below VREF, stage 1 is steered and N1 rails at VIN.
With a main loop this slow, N1 needs about 4 us to come back, and VOUT rose to
1.78 V at no load. The slope clamp limits dV/dt but not the level. The fix is
a clamp on N1 (xrep1, xrep2, xclamp in schtill_ea) that sinks the stage-1
current once N1 passes a replica of the point where stage 2 turns off. The
no-load start-up now peaks at 1.219 V and settles in 8.5 us.

Operating point in shutdown
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With EN low the operating point did not converge, because the feedback stage,
the slope clamp and the pair's tail float. ngspice fell back to a transient
operating point that left VOUT at 0.29 V, which failed the startup bench's
EN-low hold. At ss, 85 C and 1 mA the loop bench's operating point also
failed with 'timestep too small'. The first cut's options added rshunt=1e12
(1 pA at 1 V on every node) and raised itl1 and itl2. The second cut gives
every node a level in shutdown instead and removes them (see Start-up and
shutdown).

Bias block
~~~~~~~~~~

- A self-contained EN leaker put the trip point out of range. In the 0.6 to
  0.9 V window the input NMOS is in moderate inversion, so its trip moves 60
  to 70 mV per doubling of the leaker current, and a gate-grounded PMOS
  leaker varies about eight times over VIN and corners (about 400 mV of
  spread). The comparator leaker is now mirrored from the core, and a small
  wake stage starts the core first.
- A kick coupled from the sleep edge failed with slow EN ramps at 2.5 V: the
  kick node was never pulled low and the core stayed off. The kick node is
  now discharged in sleep and charged by the running core, and SHDN waits for
  it.
- On a supply ramp with EN low the core woke briefly (0.43 to 0.66 uA peak),
  because the wake node started at 0 V. A 25 fF capacitor from that node to
  VIN holds it.
- The bias_start time printed as -0 from a product of a negative zero. The
  bench now sets exactly 0.

Loop measurement code
~~~~~~~~~~~~~~~~~~~~~

- Straight-line interpolation between sweep points misplaced the crossings
  next to a Q = 4 resonance by 1.3 degrees at 40 points a decade. A cubic
  through four neighbouring points replaced it.
- A fit band of 30 times the unity-gain frequency on either side let far
  parasitic poles pull Q off by about 5%. The band now ends where the return
  ratio falls to -30 dB.
- The Q of two real poles depends on the sweep (0.34 or 0.46 for one loop),
  so below Q = 0.5 a sentence is printed in place of a figure.
- wrdata's nine digits make T inaccurate below about 1e-4, so the tests
  compare T only above 1e-3.

Left open by the first cut
~~~~~~~~~~~~~~~~~~~~~~~~~~

- Supply rejection at 10 kHz is 19 dB at tt against 36 dB. It follows the
  main loop's gain at 10 kHz almost exactly (about 18 dB, with the FB probe
  crossing near 80 kHz at 10 mA), which suggests that without the loop
  the output would follow the supply nearly one to one at that frequency. In regulation G
  follows VIN to 1.016 with a lag of 1.4 degrees, which leaves 2.9% of the
  ripple across the pass device's gate (40 mS at 10 mA). Three changes at
  the G node made no difference (19.2, 19.4 and 18.4 dB): longer outputs
  in the feedback stage, the feedback stage's outputs disconnected, and a
  short stage-2 sink. The cause is therefore the main loop's low bandwidth,
  which the degenerated stages set for zero-load stability. A faster main
  loop was tried on a copy: 25 kOhm in the pair's sources and Cm 4 pF gave
  31.0 dB at 10 kHz (2.0 V), but the FB probe's margin at zero load fell to
  9 degrees, and 22.6 degrees with a 40 uA divider as a minimum load. It was
  not kept. Rejection at 10 kHz needs a main loop near 1 MHz that stays
  stable at zero load, for example with stage currents that follow the
  load.
- The re-enable from a partly discharged output overshoots to 1.331 V at
  ss_cold and no load (1.20 V at tt); it was 1.359 V before the mirror was
  enlarged. While EN is low N1 rests at its clamp,
  which at ss_cold sits 0.4 V above the working point of stage 2 (0.2 V at
  tt), and N1 slews down at about 0.15 V/us while VOUT rises from 0.9 V at
  0.3 V/us. Two attempts did not help. Holding IN_C at GND in shutdown (an
  NMOS switch on SHDN) gave 1.389 V, so the clamp diode's starting level is
  not the cause here. A replica with a 160 kOhm source resistor, to bring
  the clamp closer to the working point, gave the same 1.389 V and let the
  clamp engage in regulation at 2.5 V (VOUT 1.10 V at tt). A narrower
  replica (3 and 2 um in place of 4 um) left the peak at 1.331 and 1.330 V.
  None of the three was kept. The slope clamp's dead zone is the likely
  lever: its diode needs about 0.7 V at ss_cold before it conducts, so it
  acts only after VOUT has risen by that much from any starting level.
- The falling load edge overshoots by 230 mV at tt against 180 mV. G has to
  rise about 0.6 V within the 1 us edge, and the slope clamp and the
  feedback stage do not lift it fast enough. Two attempts were not kept. A
  2 pF slope-clamp capacitor cut it only to 221 mV and slowed start-up. A
  1:30 slope-clamp mirror slowed start-up so much that the output was not
  yet in regulation 13.5 us after the enable edge at tt and ss_hot.

Output spread over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 4 uA that raise gm at X also raise the weight of the mirror and of the
two balancing sinks in the offset. Their current mismatch reaches the input
multiplied by gm at X over gm1 of the degenerated pair, about 16, and the
output spread over 20 samples at tt was 29 mV (sigma). The mirror (now
40/8 um) and the sinks (32/8 um) were made four times longer and wider,
which cut the sigma at tt to 8.7 mV with no change in the loop margins.

Load-tracking bias and the drawn core
-------------------------------------

A stronger stage 2 brings the zero-load notch back
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first attempt followed the plan. Stage 2 ran at 20 uA without
degeneration, a 1:600 sense device fed 2 of 8 units into the stage-1 tail and
1 unit into each mirror branch, the fixed tail was cut to half a bias unit,
the stage-1 degeneration was removed, and the compensation was left as in the
first cut (Cm 8 pF, C_N1 8 pF, Cf 1 pF, Cc 4 pF). Supply rejection at 10 kHz
rose to 32.3 and 37.0 dB at tt (1.5 and 2.5 V) and 23.5 dB at ss_hot, 1.5 V,
but the VPT probe read -29 degrees at zero load at tt (-33 at ss_hot) and the
FB probe crossed 0 dB three times. The stage-2 pair p2 = gm2 Cm / (C_N1 C_Me)
now sat at 0.6 to 0.9 MHz, on top of the inner loop's zero-load crossing, with
a Q of up to 26. This attempt was not kept.

One C_N1 cannot serve zero load and full load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Scratch loop runs at tt, ss_hot and ff_cold then varied Cf from 1 to 4 pF, Cc
from 2 to 10 pF, Cm from 4 to 8 pF, C_N1 from 3 to 8 pF, stage 2 at 10, 20 and
40 uA, the feedback stage at 2 and 4 uA, the divider at 10 to 30 uA, the
amount of tracking current, and tracking current in place of the fixed mirror
sinks. Three needs pull apart:

- Zero load needs p2 low (C_N1 8 pF, or a weak stage 2) and a strong feedback
  stage (Cf 2 pF or more). C_N1 at 4 pF gave -47 degrees at zero load.
- Loads of 0.1 to 1 mA at ff_cold need Cf at 2 pF or less and Cc at 8 pF or
  more, because a larger Cf moves the feedback stage's corner 1/(Rf Cf) below
  the inner loop's 8 to 13 MHz crossing. Cf at 2.5 pF gave 33.6 degrees.
- Full load needs p2 well above the main loop's crossing, which the tracking
  current sets to (5/6) gm1 / (2 pi Cm). With C_N1 at 8 pF the FB probe read 32
  to 37 degrees at 10 mA.

A feedback stage at 4 uA held zero load at 80 degrees but left 12 degrees at
1 mA at ff_cold. Tracking current in place of the fixed mirror sinks lowered
gm at X at zero load and gave -49 degrees. Three times the tracking current in
the tail starved it at ss_hot, 1.5 V, and the DC loop gain at 10 mA fell to
25 dB.

C_N1 that follows the load
~~~~~~~~~~~~~~~~~~~~~~~~~~

C_N1 is now split. C_N1a (3 pF) stays on N1, and C_N1b (5 pF, node N1S) joins N1
through an NMOS switch (xcsw) below about 1 mA and drops out above it. The
switch's gate compares a 1/8 copy of the mirror diode current (xswp) with 2 of
the 8 sense units (xswn), so it turns over near 1.2 mA of load. 200 kOhm of
rppd (xrsw) holds N1S at N1 while the switch is off, and a minimum NMOS (xswd)
opens the switch in shutdown. With Cm 4 pF, Cf 2 pF, Cc 10 pF, a 20 uA divider
and the pass device widened to 1800 um, scratch loop runs at 8 loads and all
five corners read at least 50.0 degrees at the VPT probe (ss_hot, zero load)
and 47.5 degrees at the FB probe (ff_cold, 10 mA). A 30 uA divider raised the
ss_hot zero-load margin to 67.7 degrees but cost 10 uA of quiescent current
and moved the worst case by only 1 degree, so the divider stays at 20 uA.

The extracted core at ff_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the extracted cells the VPT probe read 44.58 degrees at 127 uA at ff_cold
(CI run at 0de1b2d), against 50.8 degrees at 100 uA on the schematic in the
scratch runs. This is the region where Cf above 1.5 pF costs margin. Cf at
1.5 pF and Cc at 6 pF gave 46.2 degrees there on the schematic but 35.6
degrees at zero load at ss_hot, so the compensation was left alone and the
drawn wiring was looked at instead.

Scratch loop runs at ff_cold, 127 uA, with one extracted cell at a time put
back to its schematic gave 44.4 (schtill_ea), 44.5 (schtill_comp), 45.6
(schtill_pass) and 50.1 degrees (schtill_ccfb). In the feedback stage's
extracted netlist, dropping the junction areas changed nothing, dropping the
wiring capacitance gave 51.7 degrees, and dropping only the capacitance on dn
and dp (the two 100 kOhm nodes that set the feedback stage's pole) also gave
51.7 degrees. The attempts, each a scratch loop run of the extracted cells at
ff_cold and 127 uA:

1. The row reordered so that dn and dp sit beside the two resistors (the
   devices on those nets at the inner ends of the PMOS and NMOS groups, the
   resistors between the groups): 46.1 degrees. IN_P to dp fell from 15.3 to
   5.5 fF, GND to dn stayed at 16 fF.
2. Each 197 um resistor folded into ten pieces of 19.7 um in place of four of
   49.25 um. The resistors had set the cell's height, so every Metal4 column
   up to the tracks was about 50 um long. The cell went from 146.2 x 65.4 um
   to 165.4 x 35.9 um (5934 um2), GND to dn fell to 10.6 fF, and the probe
   read 47.3 degrees at 127 uA, 48.1 at 62 uA and 47.9 at 183 uA (kept).

At ff_hot the same cell gives 52.3 degrees at 183 uA. The CI run at 96274f9
read 47.26 degrees at 127 uA at ff_cold and 52.28 degrees at 183 uA at
ff_hot, and row 2 is met at every corner.

The pass device at ss_hot, 1.5 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 10 mA the 1200 um pass device left G at 0.30 V, which is where the stage-2
sink leaves saturation, and the main loop's DC gain at 38.2 dB. At 1800 um G
sits at 0.43 V, the DC gain is 43.3 dB and the gain at 10 kHz 38.4 dB. The
46 dB that the plan asks for is not reached. The sense device grew with it to
3 um, which keeps the 1:600 ratio.

Supply rejection at 1.5 V
~~~~~~~~~~~~~~~~~~~~~~~~~

Row 4 now holds at 2.0 and 2.5 V at every corner and at 1.5 V at ss_cold and
ff_cold, and misses at 1.5 V at tt, ss_hot and ff_hot (figures in the README).
The open-loop rejection gives the reason. It was measured on a second copy in
the psr bench with its main loop broken at FB to INN by 1 kH and 1 F, in
``signoff sim`` runs of the schematic with the first cut's options (rshunt and
the raised iteration limits, Newton operating point). At 1.5 V and 10 mA the pass device is in
triode and G does not follow VIN at 10 kHz, so a supply ripple moves Vsg as
well as Vsd and reaches the output amplified by (gm + gds) / (gds + 1/R), about
2.5 at ss_hot (+9.5 dB open loop, +4.3 dB at tt). At 2.0 and 2.5 V the same
figure is -1 to 0 dB. The 38 to 43 dB of loop gain at 10 kHz cannot cover
+9.5 dB. The attempts on row 4 in this cut were:

1. The stronger stage 2 and the tracking tail with the first cut's
   compensation: 23.5 dB at ss_hot, 1.5 V, and unstable at zero load.
2. The switched C_N1 with Cm 4 pF and the wider pass device: 25.7 dB at ss_hot,
   1.5 V (kept).
3. A stage-2 sink twice as long (80/4 um), so that G follows VIN more closely:
   25.9 dB, no real change, not kept.

G must follow VIN at 10 kHz for this row, for example with a stage-2 load
referenced to VIN or a feed-forward of the ripple into G.

Load step at ss_hot
~~~~~~~~~~~~~~~~~~~

Row 3 holds at four corners and misses at ss_hot, where the rising edge dips
by about 230 mV and the falling edge overshoots by about 205 mV (293 mV in the
first cut). The three attempts in this cut were the first attempt above
(unstable at zero load), the switched C_N1 with Cm 4 pF (kept), and a 1 uA fixed
tail, which also halved the start-up time but left the FB probe at 27 degrees
at zero load at ss_hot, so it was not kept.

Start-up with a half-unit tail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From an enable edge the output rises at the tail current over Cm (0.5 uA over
4 pF, 0.125 V/us) until the tracking current follows, so the no-load start-up
at ss_cold takes about 18 us against 20 us. The step bench's first edge came
at 15 us, when the output at ss_cold was still at 0.88 V, so its edges now come
at 25 and 45 us. The N1 clamp's replica chain needs two Vsg of headroom, and at
1.5 V and -40 C its level-shift node r2 sits at 0 V, so the clamp holds N1 at
about one PMOS threshold above GND. A clamp with one Vsg of headroom (a 1/24 copy of stage 2
against 1/8 of a bias unit) was tried. It held N1 closer to the stage-2
working point, which kept stage 2 on and slowed start-up (0.67 V at 14 us at
ss_cold), so it was not kept.

Operating points of the AC benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Without rshunt and the raised iteration limits, Newton, gmin and source
stepping failed on the regulating psr and loop decks too, and ngspice's
fallback, a 10 us transient, ended before the undervoltage hold (about 8 us of
filter) had let the regulator go. The operating point was then the regulator
switched off (VOUT near 0 V, 77 to 79 dB of "rejection"). Node sets on VOUT,
FB, the bias and the enable logic did not hold through gmin stepping. Both
decks now find their operating point by a 100 us transient from the full
supply (``optran 0 0 0 10n 100u 0``), which passes the enable logic and the
start-up as in use. The open-loop copy could not stay in the psr bench: with
1 kH and 1 F in its loop it cannot settle in 100 us, and with small values in
the transient the AC analysis, which finds its own operating point, fell back
to the regulator switched off. Its figure is now a scratch measurement only.

Loop bench load
~~~~~~~~~~~~~~~

With the new core the loop bench's operating point at some loads (100 and
300 uA at tt and ff_cold) fell back to a transient operating point that left
VOUT at -2.05 V or 0.16 V, and the return ratio stayed 55 to 75 dB below 0 dB.
A constant current load lets the equations hold with the output low. The
bench's load is now a current that fades out below 0.8 V, iload times
0.5 (1 + tanh((V - 0.8)/0.05)), which is exact within 1e-6 at 1.2 V and adds
under 0.2 uS.

Light-load region
~~~~~~~~~~~~~~~~~

From zero load to about 90 uA the output pole of the pass device and the main
loop's dominant pole both sit below a few kHz, so the VPT return ratio passes
-180 degrees while its gain is still 5 to 30 dB, and the Miller and feedback
stage zeros bring the phase back before the 0 dB crossing. A large signal that
lowers the loop gain for a while could move the crossing into that region. The
light_step bench steps the load from 0 to 100 uA and back with 100 ns edges
and shows no ringing: every corner is within 1% again 0.25 to 3.0 us after each
edge, with 25 to 58 mV of deviation (signoff sim of light_step, schematic).

Drawn core
~~~~~~~~~~

- The first layout slip tried for the planted fault put the sense drain on
  VPT. LVS caught it only because the ISNS label disappeared, and a script
  that checks its own labels would stop the build first, which the fault run
  does not count as a catch. The planted slip now puts the drain columns of
  half the pass array on the VIN track, which keeps every label.
- With 90 fingers in each half of the pass array the loop that places a
  terminal every ten fingers ran past the last finger. It now places
  terminals for whole periods only.
- The amplifier was first one row of 421.5 by 29.5 um. It is now folded into
  a PMOS row over an NMOS row.
- The feedback stage grew from 5251 to 9435 um2 when its shutdown holds were
  drawn, because all its devices sit in one row, each with its own terminal
  columns, and the 20 um long xsdp lies along the row. Folding its resistors
  into shorter pieces (above) brought it to 5934 um2.
- Every device added to the size table moves the lines of draw_pass, so the
  layout fault's patch must be regenerated after such a change.

Rule script
~~~~~~~~~~~

- The wide lines are a copy of the same metal, so with KLayout's shielding on,
  their own edges hid every gap beside them. The spacing check now runs with
  shielding off.
- No case used DigiSub at first, so a wrong layer number passed the tests.
  A DigiSub case was added.

Start-up and shutdown
---------------------

The regulator is started from three states: an EN edge with VOUT at 0 V, a
re-enable shortly after EN falls (with 50 uA in the divider, about 0.32 V is
left on VOUT after 5 us at no load and about 0.8 V after 1.5 us), and a
supply ramp with EN tied to VIN through 1 kOhm. The startup bench runs the EN
edges and both re-enables at full supply. The startup_supply bench runs 1 us
and 10 us ramps with EN tied to VIN and an EN edge 15 us after a 5 us ramp,
and times each start. The startup_ramp bench runs a 200 us ramp. Each bench
runs at no load and at 10 mA and reports every peak under ``vout_peak_v``.
Each enable must be back in the 1.164 to 1.236 V band 20 us after its edge
and each ramp at the end of its run, or the run is void.

Undervoltage hold
~~~~~~~~~~~~~~~~~

With EN tied to VIN the enable comparator trips at about 0.9 V of supply,
where the loop cannot regulate. N1 rails, G sits at the stage-2 sink and the
output follows the rising supply. Once VIN passes 1.2 V the main loop,
crossing near 90 kHz, lags a ramp of 0.18 to 0.25 V/us by roughly the ramp
rate over its crossing, 0.3 to 0.45 V. The first cut peaked at 1.59 V on the
10 us ramp at tt, no load.

A hold on the supply level alone is not enough. With the first-cut error
amplifier and EN released by an ideal source at a chosen VIN, the 10 us ramp
still peaked at 1.49 to 1.62 V at ff_cold and ff_hot for every release point
from 0.9 to 1.4 V, because VOUT reached 1.2 V while VIN was still rising.
The slow ramp stayed at or below 1.27 V for every release point.

schtill_bias therefore holds ``enb`` high (as xp16 does during the core's
own start) while the supply is low. The trip is two stacked NMOS gate drops
against about 30 nA from the core, with 15 nA more while held for
hysteresis. It follows the threshold voltage, so it is highest where the loop
needs the most headroom. Its input is VIN through 2 MOhm of rhigh and 0.5 pF
of cap_cmim, about 1 us (2 us at ss_cold), which only filters dips. While
asleep the stack is cut off from ``uv`` and ``uv`` is held high, so the hold
is already on when the core wakes. It draws no current with EN low.

A supply ramp that the hold lets go while it still rises is now followed
closely, because C_N1a goes to GND (part "Supply ramps to 2.5 V
with ss and tt devices" below). Until then a rise detector also held every
ramp faster than its threshold until it ended, and the parts "Start at
ss_cold when EN follows the supply" and "Ramps near the detector's
threshold" below describe that circuit.

The trip points below come from scratch runs of schtill_bias alone on the
schematic, with EN tied to VIN through 1 kOhm and VIN swept at 1.8 V/ms,
taken where ``vok`` crosses half of VIN.

========  ==============  ===============
corner    rising VIN (V)  falling VIN (V)
========  ==============  ===============
tt        1.150           1.109
ss_cold   1.405           1.370
ss_hot    1.111           1.065
ff_cold   1.182           1.149
ff_hot    0.884           0.823
========  ==============  ===============

Levels in shutdown
~~~~~~~~~~~~~~~~~~

Without rshunt the EN-low operating point failed at ss_cold and ff_cold in
the first cut (gmin and source stepping both failed), and the transient
fallback left VOUT at 0.21 V and 0.41 V. N1 and X were the cause. With the
bias off they sit between devices that are all off, and a 1 TOhm resistor to
GND on either one alone let ss_cold converge. The nodes below were held only
by off devices or by a diode-connected device at leakage current. Each now
has a switch to a rail that is on only in shutdown.

=========  ============  =====  ======================================
node       cell          level  held by
=========  ============  =====  ======================================
X          schtill_ea    VIN    xhx, on shdnb
N1         schtill_ea    VIN    xh1, on shdnb
tail       schtill_ea    VIN    xht, on shdnb, so both pair devices are off
r1, r2     schtill_ea    VIN    xhr1 and xhr2, so xclamp is off
ISNS       schtill_ea    GND    xhs, on SHDN
dn, IN_N   schtill_ccfb  GND    xhn, IN_N through Rf
dp, IN_P   schtill_ccfb  VIN    xhp, IN_P through Rf
IN_C       schtill_ccfb  GND    xhc
cm         schtill_ccfb  VIN    xhm, so xcl is off
st         schtill_bias  GND    xn7, on sleep
sp         schtill_bias  GND    xn23, on sleep
=========  ============  =====  ======================================

No SHDN reaches schtill_ccfb, so its switches are driven by a local level
``sd`` that is made from NB and PB. A long PMOS from PB, gated by NB, lifts
``sd`` only while the bias is off, and one NB unit pulls it down otherwise.
With the bias on, ``sd`` sits within 1 mV of GND at all five corners.

G was already held at VIN by xpull. Holding N1 at VIN as well keeps stage 2
off, so the two agree on G. The other choice, N1 held at GND, kept the
re-enable at or below 1.22 V with the first-cut error amplifier but made a
10 mA start at ss_cold take 18.2 us, too close to the 20 us row.

With these switches the EN-low operating point of one regulator at no load,
with EN at 0 V and at 0.3 V, converges at all five corners with the default
options (scratch runs on the schematic). Most corners still need dynamic
gmin stepping. When a step fails, the warnings point at the internal nodes
of the rppd divider, and an ideal 120 kOhm divider converged in every case
tried. The nodes inside the undervoltage stack were first left floating in
sleep, and the operating point then failed at tt, so the stack's switch was
moved to its top and the stack now rests at GND.

The options now hold only ``reltol=1e-4 abstol=1e-10 chgtol=1e-15
method=gear``. Run the startup bench at all five corners after any change to
the error amplifier or the feedback stage, because the operating point with
EN low is the first thing that it checks.

Results
~~~~~~~

The table gives ``signoff sim signoff/schtill.toml startup --schematic`` with
the retuned error amplifier, without rshunt or raised iteration limits.
The schematic view is used because the drawn schtill_ea and schtill_ccfb do
not contain the shutdown switches yet. Peaks are in V and times in us.

=========  =====  ============  =========  ========  ========  ==========
corner     load   first enable  re-enable  10 us     200 us    t_settle
=========  =====  ============  =========  ========  ========  ==========
tt         none   1.2033        1.2004     1.2033    1.2054    8.48
tt         10 mA  1.2440        1.2437     1.2439    1.1984    4.73
ss_cold    none   1.1996        1.4883     1.1996    1.1996    10.13
ss_cold    10 mA  1.2790        1.2780     1.2790    1.2804    5.40
ss_hot     none   1.2019        1.3241     1.2019    1.2054    7.89
ss_hot     10 mA  1.2576        1.2566     1.2576    1.1952    4.90
ff_cold    none   1.2037        1.2030     1.2037    1.2072    8.80
ff_cold    10 mA  1.2261        1.2261     1.2261    1.2042    4.63
ff_hot     none   1.2079        1.2030     1.2655    1.2056    5.83
ff_hot     10 mA  1.2335        1.2337     1.2513    1.1988    3.75
=========  =====  ============  =========  ========  ========  ==========

Every operating point converged and every supply ramp stays below 1.32 V.
The no-load re-enable misses at ss_cold (1.4883 V) and ss_hot (1.3241 V).
A scratch run of the EN edges on the netlists without this section's
changes, with rshunt, gave 1.3429 V at ss_cold, so holding X and N1 at VIN adds about
0.15 V there. N1 held at GND instead left the output outside the band 20 us
after the edge at ss_cold. With 10 mA the output is fully discharged while
EN is low, so the re-enable is a second start from 0 V.

With the error amplifier of the first cut and the same changes, every case
at every corner stayed at or below 1.2754 V, the re-enable at or below
1.2511 V, and the slowest start took 15.50 us (10 mA, ss_hot).

With the drawn cells in the default view, the EN-low operating point at tt,
no load, falls back to a transient and the bench voids its run, because the
extracted schtill_ea and schtill_ccfb lack the switches above.

Verilog-A model
---------------

model/schtill_ldo.va is a small-signal macromodel with the pins of
schtill_core (VIN GND EN VREF VOUT VPT FB INN), so the loop bench's two Tian
probes fit it unchanged. It follows section 3 (equations 3 to 8) of "Full
on-chip and area-efficient CMOS LDO with zero to maximum load stability using
adaptive frequency compensation" (Ma and Zhou), with the nodes that the drawn
core adds. Each stage is written as the current that leaves a node per volt on
each node that drives it.

- Stage 1 drives X and N1 from VREF and INN. The mirror takes X to N1, so Cm
  from VOUT into X reaches N1 through the mirror as a current buffer.
- C_N1a stays on N1. C_N1b sits on N1S behind a switch conductance
  gsw_off + gsw_on / (1 + (I / isw)^nsw), where I is the pass current.
- Stage 2 drives G from N1 and has its gate-drain capacitance.
- Each feedback half-cell is its diode gm, Rf, drain node, input capacitance
  and output gm into G, fed from VOUT through its own Cf. The NMOS half is
  referred to GND and the PMOS half to VIN.
- The pass device is a forward and reverse EKV law with a DIBL term and a
  channel-length modulation that grows with the forward level, so it covers
  saturation and triode. It has Cgs, Cgd and a drain capacitance.
- The supply reaches the output through the pass law, the PMOS half-cell and
  a conductance from VIN into X, N1 and G.

gm1, the mirror and the conductances at X, N1 and G follow the pass current
on a line through their values at 1 mA and 10 mA. EN switches every
transconductance through a tanh of its level. The slope clamp is left out,
because it carries no current at rest, and the model gives no supply current.

The model bench (``python3 -m schtill.model``, bench ``model``) runs once per
corner on the netlists that sign-off passes it. It finds closed-loop
operating points of schtill_core at 0.1, 0.3, 1, 3 and 10 mA by optran, runs
each drawn block alone with every port held at its operating point and one AC
run from each port to get its admittance matrix, sweeps the pass device over
Vsg and Vsd, fits the parameters, compiles the model with OpenVAF into its
run folder, and runs the Tian probes at 1 mA on the model and on the
transistors. It stops when a fitted sign would break a loop of the sign
table, when a fit misses its data (5% rms for a half-cell and the pass law,
10% on the pass device's gm or gds at 1 or 10 mA, 25% rms in log for the
switch), or when a probe run does not regulate.

The figures below come from ``signoff sim signoff/schtill.toml model --corner
C`` at commit 4d2d745, with the four drawn cells extracted (capacitance only)
and the bias block and divider from their schematics. The margins are at the
VPT probe at 1 mA, and psr_1m_db is the model's rejection at 1 MHz and 10 mA.

=======  ===========  =================  ============  ==============
corner   model (deg)  transistors (deg)  pm_error_deg  psr_1m_db (dB)
=======  ===========  =================  ============  ==============
tt       74.58        74.82              0.24          1.40
ss_cold  81.48        81.72              0.24          0.12
ss_hot   78.96        79.18              0.22          -1.03
ff_cold  62.51        62.17              0.35          3.64
ff_hot   64.03        64.23              0.20          2.23
=======  ===========  =================  ============  ==============

Scratch runs of the psr deck at each corner's own supply gave the transistors
2.36, 1.10, 0.30, 4.34 and 3.24 dB at 1 MHz, so the model reads 0.7 to 1.3 dB
low. At 10 mA and tt the model's main loop crosses at 1.100 MHz with 48.6
degrees, against 1.122 MHz with 48.7 degrees on the transistors, so the
difference lies in the open-loop supply feedthrough, which has not been
traced yet.

- The first psr_1m_db read -5.35 dB at tt against +2.36 dB from the
  transistors. The feedback stage had been characterised with PB fixed and its
  PMOS half referred to GND, which together gave a false supply path into G
  of +183 uS where the real path from stage 2 is -154 uS. PB now moves with
  VIN in the block runs and the PMOS half is referred to VIN.
- A plain EKV fit over the whole pass sweep put gds 24 to 39% off at 1 and
  10 mA. The fit now uses the points near the working Vsd, with gm and gds as
  targets and a DIBL term, and a channel-length modulation that grows with
  the forward level brought gds within 1% (the transistor's gds/Id rises from
  0.080 to 0.102 per V between 1 and 10 mA at tt).
- At ss_cold the pass device is in triode at 10 mA, and with a target weight
  of 0.1 its gds missed the 10% check (10.2%). A weight of 0.5 gives gm within
  3.2% and gds within 1% at every corner, with the sweep within 4.0% rms.
- The capacitor fault (Cc drawn as one 1 pF unit) does not fail row 7,
  because the model follows the extracted Cc and both margins at 1 mA drop to
  about 8.6 degrees at tt. It fails the loop bench's phase_margin row (8.64
  degrees at tt on a patched copy). Its fault run repeats that row's bench at
  five corners, which with both probes in one bench added about 40 minutes to
  CI. The probes are now two benches, loop (VPT) and loop_fb (FB), which run
  side by side, and the fault repeats only the VPT bench.
- In the release run at 733ded6 the Cc fault failed row 2 at tt (8.64
  degrees), ss_cold and ss_hot, but at ff_cold (379 uA) and ff_hot (546 uA)
  the patched loop's return ratio never reached 0 dB, so those runs gave no
  margin, the row was an error rather than a failure, and signoff did not
  count the fault as caught. Its loop bench at ff_hot also ran about an hour.
  The model, fitted at each corner and with each compensation capacitor cut
  in turn, gives the Cc fault a margin near or below zero from about 300 uA at
  both ff corners, so a loop that may not settle is the likely cause. Cut to a
  tenth, Cm, Cf and C_N1b each gave margins below zero at light load, and
  C_N1a gave 22 degrees at ss_hot and at least 45.6 elsewhere. The drawing
  places capacitors in whole 1 pF units, so the fault planted in CI draws
  C_N1a as one unit, a third of its 3 pF, for which the model gives 28.5
  degrees at ss_hot at zero load and at least 46.6 degrees elsewhere. On a
  patched copy of 435ee07 the loop bench gave 37.41 degrees at ss_hot and
  45.57 to 61.67 degrees at the other corners, every run with a margin
  (``signoff sim signoff/schtill.toml loop``). The Cc fault stays at release
  and in signoff/pending.

Records and sign-off time
-------------------------

- The first 300-sample mismatch record of the dc bench at tt lost one run of
  600 (2.5 V, sample 30). Newton, gmin and source stepping failed with a
  singular matrix, and ngspice's own transient fallback (10 us in 100 ns
  steps) stopped with a timestep too small at the bias block's NBC. A plain
  transient of the same sample from zero regulated at 1.205 V with 63 uA from
  VIN, so the regulator starts and only the operating-point search failed. A
  transient from zero alone (optran 0 0 0) in 1, 5 or 10 ns steps failed the
  same way, and with a 10 us supply ramp it found a point from which the
  sweep left regulation (-13.6 V at 9.25 mA). Keeping Newton and both
  steppings and lengthening the fallback to 60 us in 10 ns steps (optran 1 1 1
  10n 60u 0) found it and held it over the sweep. The dc bench now does that,
  and the record's second run had all 600 runs.
- The CI run at 3ee84f0, the first with the 0.4 pF rise detector, lost the
  dc bench's mismatch sample 13 at ss_cold, 2.5 V. After its 60 us fallback
  Newton, gmin and source stepping failed again at the first point of the
  sweep, so every point fell back to a transient and the run passed its 30
  minutes. The DC equations leave the detector's capacitor out, so only the
  fallback's end state had moved. The same deck swept all 41 points after a
  fallback of 30 us or 100 us, or of 60 us with the 1 pF detector, but not of
  60 us with 0.35 or 0.45 pF. The fallback is now 100 us. Reruns of all 210 dc decks of that CI run with
  it swept every point: 209 found their point by Newton as before, and
  sample 13 after one fallback, at 1.1979 V, as with the 1 pF detector.
- The CI run at 1d2234e lost the dc bench's mismatch sample 13 at ff_cold,
  2.5 V. Newton lost the sweep at 9.25 mA, and the fallback, a transient from
  zero with the full 9.25 mA on the ideal sink, ended with VOUT at -14.8 V
  and FB at -12.3 V, where the pass device carries the load at 0.5 V of gate
  drive across 17 V. The sweep stayed there (-14.97 V at 10 mA). The same
  deck swept every point by Newton once the sweep's iteration limit (itl2)
  was raised from 50 to 1000, so the dc bench now sets it. ``signoff sim
  signoff/schtill.toml dc`` at fde4e25 ran all 210 decks without a transient
  fallback, with the mismatch samples from 1.1847 V (ss_hot, 2.5 V, sample
  10) to 1.2118 V (ss_cold, 2.5 V, sample 1).
- The first run of the split loop benches lost loop_fb at ss_hot. Its
  transient operating point at 10 uA stopped with a timestep too small,
  where the combined deck had passed at every corner and load. The split decks
  had each dropped the other probe's current source, so the matrix differed
  from the combined deck's. Both decks now hold all four probe sources, as the
  combined deck did, and differ only in the probe that they drive.
- The model's stages are linear, so the first burst-load record ran away at
  every corner on a 7 to 0 mA release in 100 ns. G rose past VIN without
  limit and N1 fell below GND, so the pass device never turned on again. Each
  of X, N1 and G now has a soft rail at VIN and at GND, a current of
  grail vrail ln(1 + exp(V / vrail)) beyond the rail with grail 1 mS and
  vrail 10 mV. It stays under 1e-13 A while a node is 0.2 V or more inside
  its rails, and the fitted working points at 1 mA are 0.5 V or more inside.
- CI at ad036b8 did not finish within its two hours: the spec check alone
  took 6005 s. Each loop bench found 42 operating points a corner, each by a
  60 us transient in 10 ns steps, about 22 minutes a corner with three loop
  benches, and the startup bench ran three regulators over 220 us in 10 ns
  steps. The transient now stops at 30 us in the loop benches and the model
  bench. Scratch runs of the loop_g deck at zero load, 1.13 mA and 10 mA at
  the five corners gave the margins of 60 us within 0.06 degrees. Steps of
  100 ns were three to five times faster but lost two loads of one loop_g
  run to a timestep too small, so the steps stay at 10 ns. The startup bench
  now holds one regulator over 72 us (EN edges and re-enables, about 2
  minutes a run), the 10 us ramp is timed in startup_supply, and the 200 us
  ramp runs alone in startup_ramp (about 4 minutes a run). The Cf fault
  reruns loop_g at five corners on two cores after the clean run, so it is
  planted at release.

Loop at the pass gate
---------------------

Zero load with every loop broken at G
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench broke VPT from VOUT. That leaves Cc (G to VOUT) and Cf (VOUT
to the feedback stage) closed, so the loop through the pass device, Cc and
the feedback stage stays whole inside the measured return ratio, and at
light load that return ratio has a right-half-plane pole. The loop_fb bench
sees only the main loop. Every loop of the regulator passes through the pass
gate, so the loop_g bench now breaks G between stage 2 and the feedback stage
on one side and the pass and sense gates and Cc on the other. Its return
ratio has no phase rise at low frequency at any load.

On the extracted cells with the 20 uA divider, loop_g gave 29.70 degrees at
zero load at ss_hot (crossing 0.45 MHz), 42.63 at tt and 43.46 at ss_cold,
and 44.5 degrees at 10 uA at ss_hot (``signoff sim`` of loop_g at every
corner). Ten fixed-seed mismatch samples at ss_hot, zero load, gave 24.5 to
33.0 degrees (scratch runs of the loop_g deck at one load).

At ss_hot and zero load the return ratio at G falls at about 40 dB a decade
from 3 kHz to 300 kHz with its phase between -168 and -152 degrees, and the
phase comes back only above about 0.6 MHz. Above the output pole, Cc loads G
with a Miller conductance of about Cc gm / C_L, where gm is the pass
device's. With the gate capacitance this puts a pole near the crossing. The
pass device's gm at zero load is set by the divider current alone, so that
pole follows it.

Scratch runs of the loop_g deck at ss_hot and zero load, with the extracted
cells and only the named cell changed (schtill_comp from its schematic where
a capacitor changed):

===============================  ===========
change                           margin (deg)
===============================  ===========
none                             29.6
Cc 15 pF / 5 pF                  24.8 / 42.7
Cf 1.5 pF / 3 pF                 18.7 / 51.0
Cm 2 pF                          27.9
C_N1b 10 pF                      45.3
divider 30 / 40 / 50 uA          43.3 / 52.3 / 58.6
divider 40 uA and C_N1b 8 pF     62.7
divider 30 uA and C_N1b 10 pF    59.0
===============================  ===========

Cf at 3 pF with the 40 uA divider cut the margin at 127 uA at ff_cold from
71.1 to 53.2 degrees. A larger C_N1b slows N1 at the enable edge, and with
C_N1b at 8 and 10 pF the first enable at ss_cold, no load, peaked at 1.42
and 1.50 V, so C_N1b stays at 5 pF. Over the ten mismatch samples the 40 uA
divider gave 45.7 to 58.0 degrees and the 50 uA divider 51.4 to 65.2.

The divider is now six 4 kOhm units, 50 uA at 1.2 V. It costs 30 uA of
quiescent current (91.1 uA at tt). In ``signoff run signoff/schtill.toml
--only spec`` on the extracted cells the least margin at G is 49.53 degrees
at ss_cold, now at 10 mA, and zero load reads 58.6 degrees at ss_hot. The
other rows moved as follows (before: the release run at 733ded6):

==================================  ===================  ==================
figure                              before               after
==================================  ===================  ==================
step deviation, ss_hot, rise/fall   216 / 200 mV         160.5 / 184.3 mV
psr at 10 kHz, 1.5 V, ss_hot/tt     26.4 / 35.6 dB       26.4 / 35.5 dB
re-enable peak, ss_cold, no load    1.499 V (from 0.73)  1.300 V (from 0.32)
VPT margin, worst                   47.26 deg            47.54 deg
FB margin, worst                    46.71 deg            46.88 deg
light-load step settling, worst     2.96 us              1.41 us
model pm_error_deg, worst           0.35 deg             0.37 deg
==================================  ===================  ==================

The divider empties the output faster while EN is low, so the startup
bench's re-enable after 5 us now starts from about 0.32 V at no load. The
bench keeps the case that it was written for by a second re-enable after
1.5 us, which leaves about 0.8 V. That case peaks at 1.431 V at ss_cold,
1.307 V at ss_hot and 1.281 V at ff_hot, so the re-enable from 0.8 V still
misses row 5's peak at ss_cold.

The capacitor fault C_N1a at a third no longer moves the VPT margin below
45 degrees (66.4 degrees at ss_hot, zero load, scratch run). On a patched
copy loop_g reads 44.79 degrees at ss_cold, 10 mA, 47.20 at ss_hot, 59.24
at tt and 66.93 at ff_cold (ff_hot did not finish), so it is caught by 0.2
degrees only and is now planted at release, as is each half of Cf at half
its size (see Records and sign-off time). The VPT probe cannot see that slip (80.6 degrees at ss_hot, zero load, scratch
run), while loop_g on a patched copy reads 28.82 degrees at ss_cold, 31.45
at tt, 30.60 at ss_hot and 40.72 at ff_cold (``signoff run --only faults``,
which timed out at ff_hot and in its clean run; each fault run has 60
minutes with two workers).

What the VPT figure is
~~~~~~~~~~~~~~~~~~~~~~

The README and the datasheet gave row 2 as the phase margin of every loop,
read at the VPT probe, with 47.3 degrees at worst. Both halves were wrong.
Breaking VPT from VOUT leaves Cc (G to VOUT) and Cf (VOUT to the feedback
stage) closed, so that probe does not open every loop, and at light load
its return ratio has a right-half-plane pole, so the margin read at its
crossing is not a phase margin there. Row 2 is now given at G, from loop_g,
and the VPT figure is given as what it is: the sign-off row at the pass
device's drain with Cc and Cf closed.

Start-up after a supply ramp
----------------------------

Start at ss_cold when EN follows the supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The startup bench held VIN at its full value from time zero, so its
operating point began with the undervoltage filter charged and its EN edges
never met the hold, and its supply ramps were judged for their peak only.
Row 5 times every start from its enable, and with EN tied to VIN the enable
is the supply's arrival. The startup_supply bench now times a 1 us and a
10 us ramp with EN tied to VIN from VIN reaching 1.5 V, and an EN edge 15 us
after a 5 us ramp from the edge.

With the hold's 8 us filter (2 MOhm and 4 pF) the rising trip at ss_cold,
1.41 V, lay 0.09 V under the 1.5 V supply, so the filtered supply reached it
some 30 us after the supply arrived. On the extracted cells
(``signoff sim signoff/schtill.toml startup_supply`` at ad036b8) the starts
took 45.72 us (1 us ramp), 41.48 us (10 us ramp) and 28.79 us (EN edge) at
ss_cold with no load, 41.59, 37.35 and 24.66 us at 10 mA, and 20.02 us for
the 1 us ramp at ss_hot, no load. The other corners met the row.

The filter was there only so that a 10 us ramp ends before the hold lets go.
A rise detector now does that job, so the filter can be short. Scratch runs
of one regulator on the extracted cells, no load, ss_cold:

===================================  ==========  ==========
hold                                 1 us ramp   EN edge
===================================  ==========  ==========
4 pF filter (before)                 45.7 us     28.8 us
1 pF filter and rise detector        18.3 us     9.3 us
0.5 pF filter and rise detector      13.0 us     9.3 us
===================================  ==========  ==========

The 1 pF filter met the row by 1.7 us only, so the filter is 0.5 pF. The
trips now lie 10 to 33 mV above those of the 8 us hold (table above).
Ramps of 30, 60 and 100 us, which the detector sees near its 30 mV/us
threshold, peaked at or below 1.2264 V at tt, ss_cold, ff_cold and ff_hot,
no load, and ended in regulation (scratch runs with the 0.3/5 um source
below).

On the extracted cells (``signoff sim`` of startup_supply at every corner,
times in us for the 1 us ramp, the 10 us ramp and the EN edge, then the
highest peak of the three):

=========  =====  =====  =====  =====  ========
corner     load   1 us   10 us  EN     peak (V)
=========  =====  =====  =====  =====  ========
tt         none   7.33   9.90   7.74   1.2039
tt         10 mA  5.94   7.14   4.51   1.2501
ss_cold    none   12.99  9.40   9.32   1.2002
ss_cold    10 mA  9.79   6.14   5.21   1.2693
ss_hot     none   7.25   8.09   7.34   1.2026
ss_hot     10 mA  6.56   6.14   4.80   1.2627
ff_cold    none   7.30   12.29  8.14   1.2043
ff_cold    10 mA  5.46   8.88   4.27   1.2298
ff_hot     none   5.57   10.05  5.51   1.2077
ff_hot     10 mA  5.11   8.43   3.60   1.2383
=========  =====  =====  =====  =====  ========

At ff the 10 us ramp passes 1.5 V at 6 us and is let go only as it ends, so
its start counts 4 us of the ramp. The 200 us ramp peaks at 1.2553 V at
worst (ss_cold, 10 mA, startup_ramp at every corner).

The detector's current source hangs on the bias core's node pbc, which then
wakes a little slower on a re-enable. Scratch runs of the startup deck at
ss_cold, no load, gave these peaks for the re-enable from 0.8 V:

========================================  ==========
hold                                      peak (V)
========================================  ==========
4 pF filter (before)                      1.43120
0.5 pF filter alone, no detector          1.43116
detector, source 0.6/10 um on pbc         1.43183
detector, source 0.6/10 um on PB          1.43120
detector, source 0.3/5 um on pbc          1.43136
========================================  ==========

On PB the source is off until the regulator is enabled, because PB is held
at VIN in sleep, so no supply ramp was ever let go (47 us at tt, 1 us ramp,
and the output stayed below 0.4 V). The 0.3/5 um source has the same W/L and
a quarter of the gate area and is kept. Its peak is 0.16 mV above the one
before, about the transient's relative tolerance (1e-4 of 1.43 V). With it,
on the extracted cells (``signoff sim`` of startup at every corner), the
EN-edge starts take 9.33 us at worst, the re-enable from 0.8 V peaks at
1.4314 V at ss_cold, 1.3067 V at ss_hot, 1.2808 V at ff_hot and 1.2778 V at
tt, and the re-enable after 5 us at 1.3000 V at ss_cold, each no higher than
before but for the 0.16 mV at ss_cold. The bias start (0.711 uA at ss_cold,
0 us) and the quiescent current (91.1 uA at tt) did not move.

With the detector, the operating point of the step, iq and light_step
benches and the dc bench's first try are found only by ngspice's transient
fallback, which signoff notes. Before it, Newton found that point directly.
Both are the held state: in an ``op`` of the step deck at tt, ``uv`` sits at
VIN and VOUT near 0 V with the old hold (Newton) and with the new one (the
10 us fallback, VOUT 0.03 V), and the transient then starts the regulator
before any measurement. In the CI run at e587c3a the step deviations moved
by 0.2 mV or less from the runs before, and the quiescent current and the
light-load settling did not move.

Ramps near the detector's threshold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 1 pF the rise detector held a ramp for as long as VIN rose faster than
about 30 mV/us at tt, 42 to 46 mV/us at ff_cold and 50 to 56 mV/us at ff_hot,
whatever VIN's level. A ramp to 2.5 V just faster than that passes 1.5 V at
60% of its time, so it was held for 40% of its time after VIN reached 1.5 V
and its start came on top. The startup_supply_slow bench times ramps of 30,
40, 50 and 55 us to the corner's supply, with EN tied to VIN, from VIN
reaching 1.5 V. With the 1 pF detector (``signoff sim`` of that bench at
ff_cold, at 090dc6c) the starts took 20.33 to 29.99 us at no load and 16.63
to 26.23 us at 10 mA.

Two bounds set the detector. A ramp held to its end ends 1 V / r after VIN
reaches 1.5 V (for a 2.5 V supply and a rate r), and the start after it takes
4 to 9 us more (the EN edges above), so only ramps faster than about
90 mV/us may be held. A ramp that is let go while it still rises is
followed with the output above its final value by about 0.5 us times the
rate at no load (1.2266 V against 1.1975 V during a 45 us ramp at ff_hot), and
a 14 us ramp let go 3.5 us before its end peaked at 1.323 V (below), so ramps
much faster than about 150 mV/us must be held.

The attempts, in scratch runs of one regulator on the extracted cells with
the bias block from its schematic unless a bench is named:

1. A timer ended the detector's hold 4 to 9 us after the level trip (an
   0.18 pF capacitor charged by 15 nA from the core, shorting the detector's
   mirror once it reached an NMOS threshold). startup_supply_slow at tt,
   ss_hot, ff_cold and ff_hot gave 20.10 us at worst (ff_hot, 50 us ramp, no
   load) and peaks up to 1.2841 V; at ss_cold its four-regulator deck did not
   finish within 30 minutes, so the bench now runs one regulator a run. But the timer let fast ramps go too: at ff_hot, no load, a
   12 us ramp peaked at 1.292 V and a 14 us ramp at 1.323 V, and with a
   0.12 pF timer the 10 us ramp peaked at 1.344 V. Not kept.
2. The detector's capacitor at 0.4 pF in place of 1 pF, which raises its
   threshold to 80 to 90 mV/us at tt, 70 to 80 at ss_hot, 110 to 120 at
   ff_cold and 120 to 130 at ff_hot (schtill_bias alone, ramps to the corner's
   supply). Kept. startup_supply_slow gives 20.04 us at ff_cold and 20.10 us
   at ff_hot for the 50 us ramp at no load, at most 16.26 us for the others,
   and peaks up to 1.2950 V (ff_cold, 30 us ramp, 10 mA). The ramps let go
   at the trip peak at 1.2715 V (ff_hot, 22 us ramp, no load) and 1.2972 V
   (ff_cold, 26 us ramp, 10 mA).
3. The release point alone: with the hold opened by a forced switch at
   ff_hot, no load, a 45 us ramp let go at VIN 1.5, 1.8 and 2.1 V started
   18.18, 18.18 and 18.19 us after VIN reached 1.5 V, and a 30 us ramp 12.41
   to 12.51 us. The output enters the band only as the ramp ends, so no hold
   can start these ramps sooner. With more core current (xr1 120 um long
   in place of 150 um, a fifth less resistance) the output during the 50 us
   ramp at ff_cold sat at 1.2167 V in place of 1.2224 V, inside the band,
   and the start met the row. That moves every bias current, every row and the
   quiescent current, so it is not part of this repair.

So the row is still missed at no load at ff, where the output runs 2.0 to
2.4% high while VIN rises at 45 to 51 mV/us: ramps of 50 to 54 us to 2.5 V
start 20.04 to 21.62 us after VIN reaches 1.5 V at ff_hot (20.87 us at
52 us), and the 50 us ramp 20.04 us at ff_cold (the 52 us ramp 13.51 us).
At 10 mA and at the other corners every ramp meets it.

With the 0.4 pF detector, on the extracted cells (``signoff sim`` of
startup_supply at every corner, times in us for the 1 us ramp, the 10 us
ramp and the EN edge, then the highest peak of the three):

=========  =====  =====  =====  =====  ========
corner     load   1 us   10 us  EN     peak (V)
=========  =====  =====  =====  =====  ========
tt         none   6.36   9.04   7.74   1.2039
tt         10 mA  5.36   6.42   4.50   1.2501
ss_cold    none   12.99  10.33  9.32   1.2002
ss_cold    10 mA  9.78   6.91   5.21   1.2689
ss_hot     none   6.44   6.86   7.34   1.2026
ss_hot     10 mA  6.04   5.12   4.80   1.2627
ff_cold    none   6.37   11.75  8.14   1.2043
ff_cold    10 mA  4.99   8.44   4.27   1.2298
ff_hot     none   4.46   9.33   5.51   1.2077
ff_hot     10 mA  4.44   7.81   3.60   1.2383
=========  =====  =====  =====  =====  ========

The smaller capacitor lets the detector's node fall sooner after a ramp ends,
so the 1 us ramps start up to 1.1 us sooner. The startup bench did not move:
the re-enable after 1.5 us peaks at 1.4314 V at ss_cold (1.43136 V before
and after), and the EN-edge starts take 9.33 us at worst. The 200 us ramp
peaks at 1.2543 V at worst (ss_cold, 10 mA, startup_ramp at every corner).
The trip table above is from runs with the 0.4 pF detector.


Supply ramps to 2.5 V with ss and tt devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

startup_supply_slow ran only at the specification's five corners. There the
ss corners have a 1.5 V supply and tt 1.8 V, so VIN reaches 1.5 V as a ramp
ends or shortly before, and neither a long hold nor an output that runs high
while VIN rises can show. crossings/schtill_supply_ramps.toml runs the bench
with ss devices (wcs passives) and tt devices at 2.5 V, -40 and 85 C, for
ramps to 2.5 V of 25, 30, 34, 40, 50, 60, 70 and 80 us at no load and 10 mA,
and signs row 5's time and peak there (``make crossings``). At 740568e
(``signoff run`` of that configuration, extracted cells) 15 of the 64 starts
missed 20 us, all at no load, and the highest peak was 1.308 V (tt, -40 C,
40 us ramp, 10 mA):

==================  =============================================
crossing            starts later than 20 us (ramp: time)
==================  =============================================
ss, 2.5 V, -40 C    25 us: 22.50, 30 us: 24.47, 34 us: 25.99,
                    50 us: 20.58, 60 us: 24.40, 70 us: 28.24,
                    80 us: 32.08
ss, 2.5 V, 85 C     50 us: 20.59, 60 us: 24.44, 70 us: 28.30,
                    80 us: 32.16
tt, 2.5 V, -40 C    50 us: 20.29, 60 us: 24.12
tt, 2.5 V, 85 C     50 us: 20.33, 60 us: 24.19
==================  =============================================

There were two causes. The rise detector held a ramp faster than its
threshold (70 to 90 mV/us at ss and tt) until it ended, whatever VIN's
level, and the start after it took 8 to 12 us more. A slower ramp was
followed with the output high. As VIN rises the mirror diode node X follows
it, so Cm (X to VOUT) draws Cm dVIN/dt through the mirror diode, the mirror
copies that current into N1, and stage 1 balances it only with an input error
of about Cm (dVIN/dt) / gm1, with gm1 about 7 uS at zero load. With the
detector's hold removed and nothing else changed, the output sat at 1.2396 V
during the 50 us ramp at ss, 2.5 V, 85 C, no load, against 1.1971 V after it.

The attempts, in scratch runs of one regulator on the schematic:

1. A copy of the detector's current drawn from N1 (ten copies of the diode
   under the 0.4 pF detector, so 4 pF times the rise rate), with the hold
   kept. The 70 us ramp at ss, 2.5 V, -40 C, no load, started in 8.43 us in
   place of 28.2 us and peaked at 1.1997 V in place of 1.2316 V. The held
   ramps did not change.
2. The same copy with the detector's hold removed. Ramps of 3 to 20 us at
   the five corners and the four crossings then peaked at 1.277 V at most
   (ss_cold, 10 mA), so once the mirror's current is cancelled no ramp needs
   holding. But the 50 us ramp at ss, 2.5 V, 85 C, no load took 21.63 us.
   After a ramp the diode's current falls only as the detector's own 0.4 pF
   discharges through it, to about 45% 1 us after the ramp ends, so the copy
   outlasts Cm's current and VOUT dipped to 1.1704 V against 1.196 V. Not
   kept.
3. C_N1a (3 pF) from N1 to GND in place of VIN, with the rise detector and
   its switches in the trip stack removed. On a rising supply N1 follows VIN,
   so C_N1a now takes from N1 most of the current that the mirror copies
   there, with the same dynamics as Cm, so nothing outlasts the ramp. Its 3 pF
   against Cm's 4 pF leaves about a quarter of the error. The loop does not
   see the change, because VIN and GND are both AC ground. Ramps of 25 to
   70 us at the four crossings started within 10.03 us and peaked at 1.290 V
   at most, and ramps of 1 to 55 us at the five corners within 13.64 us
   (ss_cold, 1 us ramp, no load) with peaks up to 1.281 V. Kept.

C_N1b (5 pF) was not moved instead. At light load it would cancel more than
Cm's current, and above about 1 mA its switch takes it off N1.

On the extracted cells, ``signoff run crossings/schtill_supply_ramps.toml``
at 1d2234e ended SIGNOFF PASS. The starts took 9.90 us at worst (ss, -40 C,
25 us ramp, no load) and peaked at 1.2988 V at worst (ss, -40 C, 50 us ramp,
10 mA). Times in us and peaks in V, no load and 10 mA:

==================  ============  ============  ==============  ==============
crossing            worst time,   worst time,   highest peak,   highest peak,
                    no load       10 mA         no load         10 mA
==================  ============  ============  ==============  ==============
ss, 2.5 V, -40 C    9.90 (25 us)  5.67 (25 us)  1.2230 (25 us)  1.2988 (50 us)
ss, 2.5 V, 85 C     5.90 (25 us)  1.82 (25 us)  1.2260 (25 us)  1.2740 (25 us)
tt, 2.5 V, -40 C    5.14 (25 us)  3.38 (25 us)  1.2190 (25 us)  1.2880 (40 us)
tt, 2.5 V, 85 C     1.45 (25 us)  0 (every)     1.2220 (25 us)  1.2380 (25 us)
==================  ============  ============  ==============  ==============

In the CI run at 1d2234e the figures that this change could move compare
with those before it (CI runs at 3ee84f0 and e587c3a) as follows. The
load-step deviation at ss_hot stays at 184.3 mV. The rejection at 10 kHz and
1.5 V is 26.5 dB at ss_hot (26.4 dB before) and 36.5 dB at tt (35.5 dB), and
at 1 MHz it rose from 0.3 to 11.9 dB at ss_hot and from 2.0 to 17.1 dB at tt,
because the current that Cm draws from the mirror at the ripple's frequency
is taken back in the same way. The model gives 8.4 dB at ss_hot in place of
-1.0 dB. The re-enable after 1.5 us still peaks at 1.4312 V at ss_cold, the
EN-edge starts take 9.34 us at worst (9.33 us), the starts after 1 us and
10 us ramps 13.02 us (12.99 us, ss_cold, 1 us ramp), and the ramps of 30 to
55 us at the five corners 8.28 us (20.10 us at ff_hot before). The ff ramps
of 52 and 54 us, which took 20.87 and 21.62 us at ff_hot, are inside the
band when VIN reaches 1.5 V at ff_hot and ff_cold (``signoff sim`` at
1d2234e, no load). Every start after a supply ramp peaks at or below
1.2749 V at the five corners, row 2 at G and at FB, the quiescent current
(91.1 uA) and the bias start (0 us, 0.711 uA) did not move.
