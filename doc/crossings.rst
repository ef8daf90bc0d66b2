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

reg, bias_start, step and light_step have been run at the crossings (the
working tree of commit 0de1b2d, with the commands below). The feedback stage
was drawn again after that run (shorter tracks on its 100 kOhm nodes, see
the design notes), and only light_step at ff_cold_1v5 has been run again
since. psr, startup and loop were started twice and stopped before they
finished, to leave the machine to the CI runs, so they have no figures yet,
and the crossings stay listed in signoff/pending.

=================  ============================  ===============  ================
case               reg, VOUT at 1 mA (V)         bias, t_up (us)  bias, iref (uA)
=================  ============================  ===============  ================
ss_cold_2v5        1.1982                        0                0.778         
ff_cold_1v5        1.1990                        0                0.943         
ff_hot_1v5         1.1985                        0                1.307        
ff_passives_wcs    1.1979                        0                0.857         
ss_passives_bcs    1.1992                        0                1.180         
=================  ============================  ===============  ================

Every case regulates within 1.164 to 1.236 V, and the bias starts with the
supply ramp and stays above 0.5 uA.

=================  =========================  ==========  ==========================
case               step, deviation (mV)       step, 1%    light step, 1% (us)
=================  =========================  ==========  ==========================
ss_cold_2v5        110 and 135                2.65 us     0.48
ff_cold_1v5        107 and 122                3.00 us     not finished in 30 minutes
ff_hot_1v5         156 and 165                4.36 us     2.06
ff_passives_wcs    161 and 163                4.45 us     1.69
ss_passives_bcs    129 and 146                4.20 us     1.28
=================  =========================  ==========  ==========================

The load step stays within row 3 (180 mV, 10 us) in every case. The light
step at ff_cold_1v5 did not finish within its 30 minutes on the first layout
of the feedback stage, which counted as a failed case. On the present layout
(commit be8871b and later) the same case finishes in 82 s with 31 and 32 mV
of deviation and settles within 0.31 and 1.09 us
(``signoff sim crossings/schtill_crossings.toml light_step --corner
ff_cold_1v5``). The first run's stall was not looked into.

The runs were made with::

    signoff sim crossings/schtill_crossings.toml reg
    signoff sim crossings/schtill_crossings.toml bias_start
    signoff sim crossings/schtill_crossings.toml step
    signoff sim crossings/schtill_crossings.toml light_step
