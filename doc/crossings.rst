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

Only reg and bias_start have been run at the crossings on this design, at
commit 0de1b2d with the commands below. psr, step, light_step, startup and loop were started once
and stopped before they finished, to leave the machine to the CI run, so they
have no figures yet and the crossings stay listed in signoff/pending.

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
supply ramp and stays above 0.5 uA, so no block stopped working and no row of
these two benches is missed.

The runs were made with::

    signoff sim crossings/schtill_crossings.toml reg
    signoff sim crossings/schtill_crossings.toml bias_start
