Crossings
=========

The locked corners pair the slow process with the lowest supply and the cold end,
and the fast process with the highest supply and the hot end. The crossings pair
them the other way, and hold the typical MOS against both ends of the resistors
and capacitors. Each block is run once at each crossing with the shortest bench
that exercises it, and the start-up bench is run with a slow supply and a late
reference at the locked corners.

Running the crossings
---------------------

You run every crossing with ``make crossings``. It is not part of CI and takes
about five minutes on three cores. The target runs ``signoff sim`` on
``bench/crossings.toml``, which includes ``signoff/mallard_drive.toml`` and adds
the four corners below and the two mirror benches. That file sits in ``bench/``
because CI runs every configuration in ``signoff/``. Every run uses
``--schematic``. The logs and the tables are left in ``build/signoff/crossings``,
``build/signoff/crossings.ramp`` and ``build/signoff/crossings.iref``.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors, capacitors
   * - ff_3v0_hot
     - ff
     - 3.0 V
     - 85 C
     - bcs
   * - ss_3v6_cold
     - ss
     - 3.6 V
     - -40 C
     - wcs
   * - tt_wcs
     - tt
     - 3.3 V
     - 27 C
     - wcs
   * - tt_bcs
     - tt
     - 3.3 V
     - 27 C
     - bcs

The resistor and capacitor ends of the two process crossings follow the locked
corner of the same process.

The start-up bench (``bench/startup.sp``) has two deck parameters, ``ramp``
(supply ramp time, 10 us by default) and ``iref_at`` (the time at which the
20 uA reference steps in over 1 us, 0 for a reference present from the start).
The settling time is counted from the later of the ramp's end and the
reference's arrival. The target sets ``--at ramp=1m`` for the slow supply and
``--at iref_at=110u`` for a reference that arrives 100 us after the 10 us ramp.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Why
   * - md_mirror_n
     - mirror_n (``bench/mirror_n.sp``)
     - one NMOS mirror alone, biased from md_bias, output held at mid-supply
   * - md_mirror_p
     - mirror_p (``bench/mirror_p.sp``)
     - one PMOS mirror alone, fed by a branch of md_input
   * - md_bias
     - idd, and startup
     - a 10 us transient whose supply current follows every bias copy, and the
       only bench that starts the bias from zero
   * - md_input
     - drive
     - the output current follows the pair's transconductance
   * - md_cmfb
     - cm_loop
     - two AC runs that give the CM loop's phase margin at 1 pF and 10 pF

Results
-------

All figures come from the schematic (extracted layouts were not used), from the
``make crossings`` run of 2026-12-22 that ended at 20:29 UTC, after the stacked tails
and the narrower fingers went in. The last column names the row that judges the
figure, from ``signoff/mallard_drive.limits.toml``, the project's rows in
``signoff/mallard_drive.toml`` or the mirrors' locked limits. signoff judged each
driver row at every crossing, even where the row names fewer corners. The mirror
figures were compared by hand with the 150 kOhm of the mirrors' locked row,
because ``bench/crossings.toml`` does not include those limits. No figure misses
a row.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_3v0_hot
     - ss_3v6_cold
     - tt_wcs
     - tt_bcs
     - Row
   * - mirror_n.zout_1meg_kohm
     - 909
     - 998
     - 980
     - 980
     - mirror_zout_1meg, at least 150
   * - mirror_n.zout_1k_mohm
     - 66.7
     - 160
     - 131
     - 131
     - none
   * - mirror_n.iout_ua
     - 497
     - 504
     - 500
     - 500
     - none
   * - mirror_n.iin_ua
     - 89.6
     - 90.9
     - 90.2
     - 90.2
     - none
   * - mirror_p.zout_1meg_kohm
     - 1200
     - 1288
     - 1272
     - 1272
     - mirror_zout_1meg, at least 150
   * - mirror_p.zout_1k_mohm
     - 775
     - 1249
     - 1185
     - 1185
     - none
   * - mirror_p.iout_ua
     - 496
     - 495
     - 496
     - 495
     - none
   * - mirror_p.iin_ua
     - 99.2
     - 99.0
     - 99.1
     - 99.0
     - none
   * - idd.idd_ma
     - 1.75
     - 1.74
     - 1.74
     - 1.74
     - idd, at most 3.0
   * - drive.iout_pp_ua
     - 424
     - 375
     - 366
     - 435
     - function_corners, 280 to 520 (function_typical, 360 to 440)
   * - drive.out_cm_v
     - 1.500
     - 1.798
     - 1.649
     - 1.649
     - none
   * - cm_loop.phase_margin_deg, 1 pF
     - 66.7
     - 70.9
     - 69.9
     - 67.3
     - cm_pm, at least 50
   * - cm_loop.phase_margin_deg, 10 pF
     - 85.4
     - 86.7
     - 86.4
     - 85.6
     - cm_pm, at least 50
   * - cm_loop.unity_mhz, 1 pF
     - 41.7
     - 41.4
     - 39.2
     - 45.1
     - none
   * - startup.settle_us
     - 0
     - 0
     - 0
     - 0
     - startup, at most 20
   * - startup.cm_final_error_mv
     - -0.2
     - -1.8
     - -1.3
     - -1.1
     - startup_cm, -30 to 30
   * - startup.idd_final_ma
     - 1.77
     - 1.76
     - 1.76
     - 1.76
     - startup_idd, 1.38 to 2.06

The start-up variants ran in the same ``make crossings`` run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Variant
     - tt
     - ss_cold
     - ff_hot
     - Row
   * - startup.settle_us
     - 1 ms ramp
     - 0
     - 0
     - 0
     - startup, at most 20
   * - startup.cm_final_error_mv
     - 1 ms ramp
     - -1.2
     - 0.8
     - -2.4
     - startup_cm, -30 to 30
   * - startup.idd_final_ma
     - 1 ms ramp
     - 1.76
     - 1.74
     - 1.78
     - startup_idd, 1.38 to 2.06
   * - startup.settle_us
     - iref at 110 us
     - 0.55
     - 0.55
     - 0.56
     - startup, at most 20
   * - startup.cm_final_error_mv
     - iref at 110 us
     - -1.2
     - 0.8
     - -2.4
     - startup_cm, -30 to 30
   * - startup.idd_final_ma
     - iref at 110 us
     - 1.76
     - 1.74
     - 1.78
     - startup_idd, 1.38 to 2.06

Margins to watch
----------------

The output current at tt_bcs (435 uA) is 1.1 % inside the typical row's 440 uA,
because the degeneration resistor is at its low end. That row judges the tt
corner alone, but the system's calibration must cover the resistor spread
(366 uA to 435 uA between tt_wcs and tt_bcs).

The two tt crossings of mirror_n agree exactly, because the bench's only
resistor is the pin resistor of md_bias, which sets no current.

Power-down, wake and gate stress at the crossings
-------------------------------------------------

``make crossings`` now also runs the powerdown, wake and overstress benches. Its
run on commit bc10573 (schematic, ended 17:47 UTC, with the cells at their
rated gate lengths) met every row at every crossing but one. The tables above
come from the earlier run and were not refreshed from this one.

.. list-table::
   :header-rows: 1

   * - Row, limit
     - ff_3v0_hot
     - ss_3v6_cold
     - tt_wcs
     - tt_bcs
   * - gate_stress, at most 3.3 V
     - 2.712 V
     - **3.537 V**
     - 3.162 V
     - 3.163 V
   * - pd_idd, at most 1 uA
     - 0.118 uA
     - 0.053 uA
     - 0.070 uA
     - 0.070 uA
   * - pd_leak, at most 10 nA
     - 6.93 nA
     - 1.72 nA
     - 2.33 nA
     - 2.33 nA

wake_us stays under 0.31 us, mode_charge under 1e-8 nC and res_density under
5.1 % at every crossing. The miss at ss_3v6_cold is the series device xm6lc of
a PMOS mirror, whose gate is tied to vdd. While the enabled outputs clip into
an open load, the regulation amplifier pulls its source g6 to vss, and at 3.6 V
on the slow process that leaves 3.537 V from gate to source. It is not mended
yet and stays in signoff/pending as pd_crossings.
