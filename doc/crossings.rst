Crossings
=========

The specification's five corners pair slow devices with a low supply and fast
devices with a high one. The crossings below pair them the other way round,
and set the passives against the transistors. They are outside CI and are run
with ``make crossings``, which calls
``signoff sim crossings/schtill_crossings.toml BENCH`` for each bench on the
drawn cells' extracted netlists (capacitance only) and the bias block and the
divider from their schematics, with the same simulator options as the
sign-off.

=================  =======  =====  ======  =========  ===========
case               devices  VIN    temp    resistors  capacitors
=================  =======  =====  ======  =========  ===========
ss_cold_2v5        ss       2.5 V  -40 C   wcs        wcs
ff_cold_1v5        ff       1.5 V  -40 C   bcs        bcs
ff_hot_1v5         ff       1.5 V  85 C    bcs        bcs
ff_passives_wcs    ff       1.8 V  27 C    wcs        wcs
ss_passives_bcs    ss       1.8 V  27 C    bcs        bcs
=================  =======  =====  ======  =========  ===========

Results
-------

reg, step and psr were run again at the crossings at commit 435ee07, on the
present layout of every drawn cell. bias_start and light_step come from the
first run (the working tree of commit 0de1b2d), on the feedback stage's first
layout, and light_step at ff_cold_1v5 from a later run on the present layout.
loop and loop_fb were started at 435ee07 and stopped before they finished, to
leave the machine to the fault and CI runs, and startup has not been run, so
the crossings stay listed in signoff/pending.

=================  =====================  ===============  ================
case               reg, VOUT at 1 mA (V)  bias, t_up (us)  bias, iref (uA)
=================  =====================  ===============  ================
ss_cold_2v5        1.1982                 0                0.778
ff_cold_1v5        1.1990                 0                0.943
ff_hot_1v5         1.1985                 0                1.307
ff_passives_wcs    1.1979                 0                0.857
ss_passives_bcs    1.1992                 0                1.180
=================  =====================  ===============  ================

Every case regulates within 1.164 to 1.236 V, and the bias starts with the
supply ramp and stays above 0.5 uA.

=================  ===================  ==========  ===================  ==========
case               step, deviation      step, 1%    light step, 1% (us)  psr, 10 kHz
=================  ===================  ==========  ===================  ==========
ss_cold_2v5        104 and 135 mV       2.63 us     0.48                 42.3 dB
ff_cold_1v5        102 and 122 mV       2.99 us     0.31 and 1.09        40.4 dB
ff_hot_1v5         150 and 164 mV       4.36 us     2.06                 28.5 dB
ff_passives_wcs    156 and 160 mV       4.44 us     1.69                 41.9 dB
ss_passives_bcs    123 and 145 mV       4.19 us     1.28                 42.8 dB
=================  ===================  ==========  ===================  ==========

The load step stays within row 3 (180 mV, 10 us) in every case. Supply
rejection at 10 kHz misses row 4 (36 dB) at ff_hot_1v5 with 28.5 dB, the same
figure as the specification's ff_hot corner at 1.5 V, which is on the pending
list. Rejection at 1 MHz is 1.5 to 4.2 dB. The light step at ff_cold_1v5 did
not finish within its 30 minutes on the first layout of the feedback stage,
which counted as a failed case. On the present layout (commit be8871b and
later) the same case finishes in 82 s with 31 and 32 mV of deviation
(``signoff sim crossings/schtill_crossings.toml light_step --corner
ff_cold_1v5``). The first run's stall was not looked into.

Start-up
--------

The start-up benches were run at the five crossings at commit 1d2234e
(``signoff sim crossings/schtill_crossings.toml startup startup_supply
startup_ramp`` at no load, and startup_supply_slow with ramps of 30, 40, 50
and 55 us at no load and 10 mA). Times are to 2% and in us, peaks in V.

=================  ========  ============  ===========  ========  ===========  ===========
case               EN edge   re-enable     1 and 10 us  200 us    30 to 55 us  30 to 55 us
                   time      after 1.5 us  ramps, time  ramp,     ramps, time  ramps, peak
                             peak                       peak
=================  ========  ============  ===========  ========  ===========  ===========
ss_cold_2v5        12.94     1.2348        12.91        1.2030    7.46         1.2989
ff_cold_1v5        6.99      1.3402        7.22         1.2003    0.19         1.2536
ff_hot_1v5         5.35      1.2554        5.37         1.1999    0            1.2060
ff_passives_wcs    10.15     1.2311        10.14        1.2011    0            1.2370
ss_passives_bcs    5.84      1.3542        5.84         1.2007    1.13         1.2608
=================  ========  ============  ===========  ========  ===========  ===========

Every start meets row 5 but the re-enable after 1.5 us at ff_cold_1v5 and
ss_passives_bcs, which overshoots as it does at ss_cold (on the pending
list). The first enables and the re-enables after 5 us peak at 1.2058 V at
most, and the 1 us and 10 us supply ramps at 1.2104 V.

Supply ramps to 2.5 V with ss and tt devices are signed as rows of their own
in crossings/schtill_supply_ramps.toml, which ``make crossings`` runs with
``signoff run``: ramps of 25, 30, 34, 40, 50, 60, 70 and 80 us at no load and
10 mA, with ss devices (wcs passives) and tt devices at 2.5 V, -40 and 85 C.
At 1d2234e it ended SIGNOFF PASS, with every start within 9.90 us of VIN
reaching 1.5 V (ss, -40 C, 25 us ramp, no load) and every peak at or below
1.2988 V (ss, -40 C, 50 us ramp, 10 mA). The design notes give each
crossing.

The runs were made with::

    signoff sim crossings/schtill_crossings.toml reg
    signoff sim crossings/schtill_crossings.toml bias_start
    signoff sim crossings/schtill_crossings.toml step
    signoff sim crossings/schtill_crossings.toml light_step
    signoff sim crossings/schtill_crossings.toml psr
    signoff sim crossings/schtill_crossings.toml startup startup_supply startup_ramp
    signoff sim crossings/schtill_crossings.toml startup_supply_slow --at tramp=30,40,50,55 --at rload=1e9,120
    signoff run crossings/schtill_supply_ramps.toml
