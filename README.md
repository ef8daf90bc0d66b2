# schtill

schtill is a capacitor-less low-dropout regulator hard IP for IHP SG13G2. It takes a 1.5 to 2.5 V rail that is shared with the digital baseband of a 2.4 GHz radio and gives the synthesizer and LNA 1.2 V at 0 to 10 mA. It needs no external capacitor and is meant to be stable with 100 pF of on-chip load from zero load upward, over -40 to 85 C. The loop uses adaptive frequency compensation: a capacitive-coupled feedback stage with Rf across its diode-connected devices, an outer Miller capacitor through the error amplifier's mirror, and a small passive Miller capacitor across the pass device. Every device is an sg13_hv transistor, an rppd resistor or a cap_cmim capacitor of the PDK.

This is the second cut. Every block is on transistors, the amplifier, the feedback stage, the compensation capacitors and the pass device are drawn and extracted, and the regulator is signed on those extracted cells. A Verilog-A model of the whole regulator is fitted to the transistors at every corner. Some rows of the specification are still not met, and the table below says which.

## Block diagram

```
 VREF ─┐                         Cm (VOUT into X, mirrored to N1)
       ▼                    ┌───────────────────────────────────────┐
 INN ─► [EA stage 1] ─N1─► [EA stage 2] ──G───────► [PASS + sense] ─VPT═╪═VOUT ─► load 100 pF, 0..10 mA
  ║      NMOS pair,  X  │    PMOS CS,       ▲ G      PMOS 1800 um  │ISNS   │
  ║      PMOS mirror    │    NMOS sink      ├── Cc ──────────────────┼───────┤
  ║      N1 clamp       ├─ C_N1a to GND     └─[CCFB + clamp]◄── Cf, Csc │
  ║          ▲          └─[switch]─N1S─ C_N1b to VIN (below about 1 mA) │
  ║          └───── load-tracking bias (tail, mirror, switch) ◄──┘       │
  FB ◄──────────── [DIV rppd 1:5, 50 uA] ◄───────────────────────────────┘
 EN ─► [BIAS beta multiplier, start-up, EN input] ─► NB, PB, SHDN to every block
 ═ marks two of the three loop-probe points (VPT to VOUT, FB to INN, and G to GP at the pass gate); schtill_ldo joins them
```

The sense device is a 1:600 copy of the pass device with its gate on G. Its current follows the load and is mirrored into the stage-1 tail and both mirror branches, so the main loop's gain at 10 kHz rises with load, and into the switch that takes C_N1b off N1 above about 1 mA. Stage 2 runs on a fixed 20 uA, because a sense current in its sink would be positive feedback at G.

C_N1a goes to GND, while C_N1b goes to VIN. When the supply rises, X follows it and Cm draws Cm dVIN/dt through the mirror diode, which the mirror copies into N1. N1 follows the supply too, so C_N1a takes most of that current back out of N1, and the output follows a supply ramp of any rate without the input error that the copied current would force on stage 1. The loop cannot tell the two references apart, because VIN and GND are both AC ground.

| cell | ports | contents | drawn |
|---|---|---|---|
| schtill_bias | VIN GND EN NB PB SHDN | beta multiplier with start-up, ground-referenced EN input with hysteresis, undervoltage hold, NB and PB bias outputs, shutdown level SHDN | no |
| schtill_ea | VIN GND INP INN X N1 N1S G NB SHDN ISNS | NMOS pair with a PMOS mirror and load-tracking tail, PMOS common-source stage 2 with a fixed 20 uA NMOS sink, N1 clamp, C_N1b switch, pass-gate pull-up in shutdown | yes |
| schtill_ccfb | VIN GND IN_N IN_P IN_C G NB PB | two feedback half-cells with Rf 100 kOhm, push-pull into G, and the slope clamp | yes |
| schtill_comp | VIN GND VOUT X N1 N1S IN_N IN_P IN_C G | Cm 4 pF, C_N1a 3 pF to GND, C_N1b 5 pF, Cf 2 x 2 pF, Cc 10 pF, Csc 1 pF, all cap_cmim in 1 pF units | yes |
| schtill_pass | VIN G VPT ISNS | PMOS pass device, W 1800 um, L 0.45 um, with the 3 um sense device inside the array | yes |
| schtill_div | VOUT FB GND | six equal 4 kOhm rppd units, FB one unit below VOUT, 50 uA | no |
| schtill_core | VIN GND EN VREF VOUT VPT FB INN G GP | the six cells, with the loop-probe points as ports (G drives the pass gate, GP is the pass and sense gates and Cc) | |
| schtill_ldo | VIN GND EN VREF VOUT | the product: schtill_core with VPT tied to VOUT, FB to INN and G to GP | |

| pin | range | notes |
|---|---|---|
| VIN | 1.5 to 2.5 V | supply |
| GND | 0 V | ground and substrate |
| EN | low 0 to 0.3 V, high 1.08 V to VIN | trip point 0.65 to 0.85 V, about 40 mV of hysteresis |
| VREF | 1.0 V | from a bandgap through 10 kOhm, draws no DC current |
| VOUT | 1.2 V, 0 to 10 mA | 1.2 x VREF |

## Results

The transistor figures below come from the CI run of commit 80db557 on a clean clone (`.ci/run`, which runs `make test`), with schtill_ea, schtill_ccfb, schtill_comp and schtill_pass taken from their extracted layouts (capacitance only) and schtill_bias and schtill_div from their schematics. That is the view marked extracted (signoff's own table calls it schematic, because two cells are). Row 7 and the model's rejection come from the model bench of the same run. The row of ramps to 2.5 V with ss and tt devices comes from `make crossings` (`signoff run crossings/schtill_supply_ramps.toml` at 1d2234e). The corners are those of the specification: tt (1.8 V, 27 C), ss_cold (1.5 V, -40 C), ss_hot (1.5 V, 85 C), ff_cold (2.5 V, -40 C) and ff_hot (2.5 V, 85 C). Worst is the worst value over the corners and conditions of the row.

| row | figure | limit | worst value | where | view | status |
|---|---|---|---|---|---|---|
| regulates at tt | output at 1 mA after enable | 1.164 to 1.236 V | 1.1990 V | tt | extracted | met |
| regulates | output at 1 mA after enable | 1.164 to 1.236 V | 1.1978 to 1.1990 V | all corners | extracted | met |
| 1 | output over 0 to 10 mA at 1.5 and 2.5 V | 1.164 to 1.236 V | 1.1942 to 1.1993 V | ss_hot and ff_cold, 1.5 V | extracted | met |
| 1 | the same over 20 fixed-seed mismatch samples | 1.164 to 1.236 V | 1.1847 to 1.2118 V | ss_hot, 2.5 V, and ss_cold, 2.5 V | extracted | met |
| 2 | phase margin with every loop broken at G, zero load and 20 loads | at least 45 deg | 49.53 deg (64.26 deg at tt) | ss_cold, 10 mA | extracted | met |
| sign-off | margin at the VPT probe (the pass device's drain, with Cc and Cf closed), zero load and 20 loads | at least 45 deg | 47.55 deg (59.91 deg at tt) | ff_cold, 88.6 uA | extracted | met |
| 3 | deviation on a 0 to 10 mA step, 1 us edges | at most 180 mV | 184.3 mV (140.2 mV at tt) | ss_hot, falling edge | extracted | unmet |
| 3 | settling to 1% after each edge | at most 10 us | 1.78 us | ss_cold | extracted | met |
| 4 | supply rejection at 10 kHz, 10 mA, VIN 1.5, 2.0 and 2.5 V | at least 36 dB | 26.5 dB (36.5 dB at tt) | ss_hot, 1.5 V | extracted | unmet |
| 5 | start-up time to 2% after an EN edge, no load and 10 mA | at most 20 us | 9.34 us | ss_cold, no load | extracted | met |
| 5 | start-up time to 2% from VIN reaching 1.5 V, EN tied to VIN (1 us and 10 us ramps), or from an EN edge 15 us after a ramp | at most 20 us | 13.02 us | ss_cold, 1 us ramp, no load | extracted | met |
| 5 | start-up peak: EN edge, re-enable after 5 us and after 1.5 us (about 0.8 V left) | at most 1.32 V | 1.431 V on the re-enable after 1.5 us (1.300 V after 5 us) | ss_cold, no load | extracted | unmet |
| 5 | start-up time to 2% from VIN reaching 1.5 V, EN tied to VIN, 30, 40, 50 and 55 us ramps | at most 20 us | 8.28 us | ss_cold, 30 us ramp, no load | extracted | met |
| 5 | start-up peak: 1 to 200 us supply ramps with EN tied to VIN, EN edge after a ramp | at most 1.32 V | 1.2749 V | ss_cold, 10 us ramp, 10 mA | extracted | met |
| 5, crossings | start-up time to 2% from VIN reaching 1.5 V, EN tied to VIN, 25 to 80 us ramps to 2.5 V, ss and tt devices at -40 and 85 C | at most 20 us | 9.90 us | ss, 2.5 V, -40 C, 25 us ramp, no load | extracted | met |
| 5, crossings | start-up peak for the same ramps | at most 1.32 V | 1.2988 V | ss, 2.5 V, -40 C, 50 us ramp, 10 mA | extracted | met |
| bias | bias start-up after the supply ramp | at most 10 us | 0 us | all corners | extracted | met |
| bias | bias reference current | at least 0.5 uA | 0.7113 uA | ss_cold | extracted | met |
| 6 | quiescent current at no load | at most 120 uA | 91.1 uA | tt | extracted | met |
| 7 | model's phase margin against the transistors' at the VPT probe, 1 mA | at most 6 deg | 0.36 deg | ff_cold | model and extracted | met |
| stretch | supply rejection at 1 MHz, 10 mA, transistors | at least 20 dB | 11.92 dB (17.08 dB at tt) | ss_hot, 1.5 V | extracted | unmet, gates nothing |
| stretch | supply rejection at 1 MHz, 10 mA, model | at least 20 dB | 8.37 dB (20.53 dB at tt) | ss_hot | model | unmet, gates nothing |
| own | phase margin of the main loop at the FB probe | at least 45 deg | 46.90 deg | ff_cold, 10 mA | extracted | met |
| own | light-load step 0 to 100 uA, 100 ns edges, settling to 1% | at most 10 us | 1.41 us | ss_hot | extracted | met |

Row 2 is judged at G, the one node that every loop of the regulator passes through, where the return ratio has no right-half-plane pole at any load. The sign-off row at the VPT probe is kept, with the specification's 45 deg, but it does not open Cc and Cf. At 10 mA the loop_fb bench prints the main loop's crossing at the FB probe, its gain at 10 kHz and its DC gain (the DC gain where the phase at 10 Hz is still flat).

At light load the VPT return ratio has a right-half-plane pole, so its margin there is not a phase margin.

| corner | margin at G, worst (load) | margin at G, zero load | VPT margin, worst (load) | FB crossing at 10 mA | gain at 10 kHz | DC gain |
|---|---|---|---|---|---|---|
| tt | 64.26 deg (10 mA) | 73.93 deg | 59.91 deg (61.6 uA) | 1.124 MHz | 42.56 dB | 74.46 dB |
| ss_cold | 49.53 deg (10 mA) | 67.71 deg | 64.68 deg (29.8 uA) | 1.040 MHz | 41.47 dB | 53.37 dB |
| ss_hot | 50.83 deg (10 mA) | 58.68 deg | 64.51 deg (61.6 uA) | 0.862 MHz | 38.34 dB | 43.57 dB |
| ff_cold | 71.28 deg (88.6 uA) | 76.70 deg | 47.55 deg (88.6 uA) | 1.319 MHz | 44.70 dB | 89.11 dB |
| ff_hot | 83.83 deg (183 uA) | 93.57 deg | 52.58 deg (127 uA) | 1.167 MHz | 43.02 dB | not flat at 10 Hz |

The model bench fits the Verilog-A model at each corner and compares the two at 1 mA (VPT probe):

| corner | model | transistors | pm_error_deg | model psr_1m_db |
|---|---|---|---|---|
| tt | 75.05 deg | 75.29 deg | 0.25 | 20.53 dB |
| ss_cold | 81.83 deg | 82.05 deg | 0.23 | 11.63 dB |
| ss_hot | 79.37 deg | 79.59 deg | 0.22 | 8.37 dB |
| ff_cold | 63.10 deg | 62.74 deg | 0.36 | 19.19 dB |
| ff_hot | 64.59 deg | 64.78 deg | 0.20 | 21.61 dB |

| drawn cell | area | DRC | LVS |
|---|---|---|---|
| schtill_ea | 21961 um2 (310.2 x 70.8 um) | no violation | 31 devices, 11 ports match |
| schtill_ccfb | 5934 um2 (165.4 x 35.9 um) | no violation | 20 devices, 8 ports match |
| schtill_comp | 27729 um2 (237.0 x 117.0 um) | no violation | 7 devices, 10 ports match |
| schtill_pass | 5017 um2 (166.3 x 30.2 um) | no violation | 2 devices, 4 ports match |

The four cells ended SIGNOFF PASS in the same CI run (`signoff run signoff/schtill_{cell}.toml`), and the layout fault in the pass array was caught. The project's own LU.b and wide-metal measures (`make rules`) find no violation in the four cells. The whole CI run took 62 minutes, 3584 s of them in the regulator's spec check on eight cores, and ended SIGNOFF OPEN for the regulator, with every failure on the pending list.

Rows marked unmet are listed in signoff/pending with their figure and reason, and the design notes record the attempts. The release run ends SIGNOFF FAIL, because a release allows no open item and these rows are open. Two faults are planted on copies in every CI run: the divider tapped one unit off (reg fails, caught in this run) and a layout slip in the pass array (DRC or LVS fails). Three more are planted only by `signoff run --release`, each rerunning a loop bench at five corners: each half of Cf at half its size (tests/faults/comp_cf.patch, which the margin at G catches), C_N1a drawn at a third (tests/faults/comp_cn1.patch) and Cc drawn at a tenth (tests/faults/comp_cap.patch). In the release run at 733ded6 the Cc fault failed the VPT row at tt (8.64 deg), ss_cold and ss_hot, but at ff_cold and ff_hot, where the patched loop's margin is near or below zero, its operating point gave no margin, so signoff did not count it as caught. It is listed in signoff/pending. No release run has been made on the present circuit.

## Long records

These are too long for CI. Each is written under runs/ by its make target with the command, the commit and the view that made it, and a failed run is written too.

| record | target | view | what it shows |
|---|---|---|---|
| runs/mismatch_dc_tt.md | make record-mismatch | transistors, extracted | made at 80ae8c2 and not repeated since: 300 fixed-seed samples at tt, 1.5 and 2.5 V: mean 1.197 V, sigma 4.6 to 4.8 mV, worst 1.1771 V (sample 251), none outside 1.164 to 1.236 V |
| runs/psr_spectrum.md, .csv | make record-psr | model at every corner, transistors at tt | rejection at 10 mA from 10 Hz to 100 MHz: 26.6 to 50.3 dB at 10 kHz over the corners (ss_hot lowest), 8.4 to 21.6 dB at 1 MHz, falling to a few dB above it (0.4 dB at ff_cold, 25.1 MHz); at no load the lowest is 3.4 dB at 1.58 MHz (ss_cold). At tt the model is within 5.3 dB of the transistors from 10 kHz to 100 MHz, and 10.8 dB low at 10 mA below 1 kHz |
| runs/burst_load.md, .csv | make record-burst | model at every corner | a 3 mA synthesizer and a 7 mA LNA in bursts over 420 us, 14 edges of 100 ns to 1 us. Every edge settles to 1% before the next one. Between 3 and 10 mA the worst deviation is 143 mV (ss_hot, 10 to 3 mA in 100 ns). A release from 7 mA to no load in 100 ns and the step after it deviate by up to 303 mV (ss_hot) and settle in up to 4.52 us (ss_hot), but the model's G rests on its soft rail at VIN and the model has no slope clamp, so those edges are a model figure only |

## Using it

You need ngspice, KLayout, Magic, Netgen and OpenVAF, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, control, pytest and klayout, and `signoff`, the project's sign-off tool. `signoff` is not part of this repository and the project cannot be signed off without it. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending, which CI prints), and SIGNOFF FAIL means that something else failed.

```
make sim        # the regulator at the typical corner: output, worst phase margin and its load, Iq
make gds        # draw schtill_ea, schtill_ccfb, schtill_comp and schtill_pass into build/gds/
make rules      # the project's own LU.b and wide-metal spacing measures on those four cells
make test       # pytest, make rules, then signoff run on every configuration in signoff/
make crossings  # the regulator's benches at the crossings outside the specification's corners, and the rows of crossings/schtill_supply_ramps.toml (not in CI)
make model      # compile the Verilog-A model into build/schtill_ldo.osdi
make record-mismatch  # 300 fixed-seed mismatch samples of the dc bench at tt, summarised in runs/ (not in CI)
make record-psr       # supply-rejection spectra on the model at every corner and on the transistors at tt, in runs/ (not in CI)
make record-burst     # burst-load sequences on the model at every corner, in runs/ (not in CI)
make plots            # the datasheet's curves from a sign-off run's folders and runs/psr_spectrum.csv (needs matplotlib)
```

`make test` is what CI runs (`.ci/run`, which installs the Python packages first). signoff/schtill.toml signs every row of the specification with the four drawn cells taken from their extracted netlists (capacitance only) and the bias block and the divider from their schematics. Each drawn cell also has a configuration of its own (signoff/schtill_ea.toml and the others), which checks DRC, LVS and one row on that cell alone. The GDS is built by layout/draw_core.py from the kit's PCells and is never committed.

The benches are plain ngspice decks in benches/. They feed VIN from the corner's supply, VREF from 1.0 V through 10 kOhm and EN through 1 kOhm with 100 ns edges, and load VOUT with 100 pF of cap_cmim. iq, psr, step, light_step and the four start-up benches (startup for the EN edges, startup_supply for the starts after 1 us, 10 us and 5 us supply ramps, startup_supply_slow for ramps of 30 to 55 us to the corner's supply, and of 25 to 80 us to 2.5 V at the crossings, startup_ramp for a 200 us ramp) void their run when VOUT is outside 1.164 to 1.236 V where it should regulate, and reg prints both its lowest and highest output, so a dead or ringing regulator cannot pass.

Three benches break the loop with a Tian probe and write the AC data of each load: loop_g at the pass gate, between stage 2 and the feedback stage on one side and the pass and sense gates and Cc on the other (every loop of the regulator passes there), loop at VPT to VOUT (at the pass device's drain, with Cc and Cf closed) and loop_fb at FB to INN (the main loop with the local loops closed). They run side by side in sign-off. `python3 -m schtill.loop DIR [--probe vpt|fb|g]` reads such a folder and prints the margins, and for the FB probe at 10 mA the main loop's crossing, its gain at 10 kHz and its DC gain. It is the post step of the three benches. The psr, loop benches, the model bench and dc find their operating point by a transient from the full supply in 10 ns steps (100 us for psr and as dc's fallback, 30 us for the loop and model benches), because Newton, gmin and source stepping can end with the regulator still off or fail to converge.

The model (model/schtill_ldo.va) has the pins of schtill_core, so the loop bench's probes fit it too. The model bench (`python3 -m schtill.model`) characterises each drawn block at the run's corner on the netlists that sign-off passes it, fits the model's parameters, compiles it with OpenVAF and prints the model's margin at 1 mA against the transistors' (pm_error_deg) and its rejection at 1 MHz (psr_1m_db). The design notes give its structure and where each parameter comes from.

## Documents

- doc/datasheet.rst: the datasheet for the integrator, with its typical curves.
- doc/design_review.rst: the faults found in the plan before design, their fixes and the runs that cover them.
- doc/design_notes.rst: each design failure met while building, with its cause and fix.
- doc/crossings.rst: the regulator at the crossings outside the specification's corners.
- doc/img/: the datasheet's curves (drawn by `make plots`) and pictures of the four drawn cells.
- runs/: the long records, each with the command and commit that made it.
