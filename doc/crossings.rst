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
about seven and a half minutes on eight cores (7 min 19 s on commit ca891ce).
The target runs ``signoff sim`` on
``bench/crossings.toml``, which includes ``signoff/mallard_drive.toml`` and adds
the four corners below, the two ends of the transconductance and the two mirror
benches. That file sits in ``bench/``
because CI runs every configuration in ``signoff/``. Every run but the last uses
``--schematic``. The logs and the tables are left in ``build/signoff/crossings``,
``build/signoff/crossings.ramp``, ``build/signoff/crossings.iref`` and
``build/signoff/crossings.gm``.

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
   * - the whole driver
     - powerdown, wake and overstress
     - the power-down mode, both edges of en and the largest gate voltage of every
       device over the clip, settled and edge cases

Results
-------

All figures in this section come from the schematic (extracted layouts were not
used), from the ``make crossings`` run on commit a0eac3b that ended at 00:34 UTC on 2026-12-24,
with the cells at their rated gate lengths and each mirror's load series device
gated from the mirror input. The last column names the row that judges the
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
     - 859
     - 1026
     - 1001
     - 1001
     - mirror_zout_1meg, at least 150
   * - mirror_n.zout_1k_mohm
     - 65.0
     - 309
     - 211
     - 211
     - none
   * - mirror_n.iout_ua
     - 492
     - 499
     - 496
     - 496
     - none
   * - mirror_n.iin_ua
     - 88.9
     - 90.0
     - 89.4
     - 89.4
     - none
   * - mirror_p.zout_1meg_kohm
     - 1101
     - 1288
     - 1266
     - 1266
     - mirror_zout_1meg, at least 150
   * - mirror_p.zout_1k_mohm
     - 845
     - 1285
     - 1253
     - 1254
     - none
   * - mirror_p.iout_ua
     - 495
     - 495
     - 495
     - 494
     - none
   * - mirror_p.iin_ua
     - 99.1
     - 98.9
     - 99.0
     - 98.8
     - none
   * - idd.idd_ma
     - 1.74
     - 1.74
     - 1.74
     - 1.74
     - idd, at most 3.0
   * - drive.iout_pp_ua
     - 424
     - 375
     - 366
     - 434
     - function_corners, 280 to 520 (function_typical, 360 to 440)
   * - drive.out_cm_v
     - 1.505
     - 1.802
     - 1.653
     - 1.653
     - none
   * - cm_loop.phase_margin_deg, 1 pF
     - 61.1
     - 68.2
     - 66.0
     - 62.5
     - cm_pm, at least 50
   * - cm_loop.phase_margin_deg, 10 pF
     - 83.8
     - 86.0
     - 85.4
     - 84.5
     - cm_pm, at least 50
   * - cm_loop.unity_mhz, 1 pF
     - 38.7
     - 39.8
     - 37.6
     - 43.4
     - none
   * - startup.settle_us
     - 0
     - 0
     - 0
     - 0
     - startup, at most 20
   * - startup.cm_final_error_mv
     - 5.2
     - 1.9
     - 2.7
     - 3.4
     - startup_cm, -30 to 30
   * - startup.idd_final_ma
     - 1.79
     - 1.79
     - 1.79
     - 1.79
     - startup_idd, 1.38 to 2.06
   * - powerdown.pd_idd_ua
     - 0.118
     - 0.053
     - 0.070
     - 0.070
     - pd_idd, at most 1
   * - powerdown.pd_leak_na
     - 6.93
     - 1.72
     - 2.33
     - 2.33
     - pd_leak, at most 10
   * - wake.wake_us
     - 0.278
     - 0.294
     - 0.266
     - 0.257
     - wake_us, at most 10
   * - wake.mode_charge_nc
     - 2.5e-10
     - 1.5e-9
     - 6.8e-9
     - 1.6e-9
     - mode_charge, at most 1
   * - overstress.vgs_max_v
     - 2.645
     - 3.291
     - 2.905
     - 2.979
     - gate_stress, at most 3.3
   * - overstress.res_density_pct
     - 4.86
     - 4.82
     - 4.70
     - 5.06
     - res_density, at most 100
   * - overstress.outp_max_v
     - 2.768
     - 3.395
     - 3.068
     - 3.089
     - none
   * - overstress.outp_min_v
     - 0.198
     - 0.171
     - 0.195
     - 0.180
     - none

The start-up variants ran in the same ``make crossings`` run.

.. list-table::
   :header-rows: 1

   * - Figure, variant
     - tt
     - ss_cold
     - ff_hot
     - Row
   * - startup.settle_us, 1 ms ramp
     - 0
     - 0
     - 0
     - startup, at most 20
   * - startup.cm_final_error_mv, 1 ms ramp
     - 2.9
     - 4.1
     - 3.7
     - startup_cm, -30 to 30
   * - startup.idd_final_ma, 1 ms ramp
     - 1.79
     - 1.76
     - 1.81
     - startup_idd, 1.38 to 2.06
   * - startup.settle_us, iref at 110 us
     - 0.71
     - 0.74
     - 0.83
     - startup, at most 20
   * - startup.cm_final_error_mv, iref at 110 us
     - 2.9
     - 4.1
     - 3.7
     - startup_cm, -30 to 30
   * - startup.idd_final_ma, iref at 110 us
     - 1.79
     - 1.76
     - 1.81
     - startup_idd, 1.38 to 2.06

Ends of the transconductance
----------------------------

The transconductance is lowest with slow transistors hot at the lowest supply
and the resistors at their high end, and highest with fast transistors cold at
the highest supply and the resistors at their low end. Neither point is a locked
corner or one of the four crossings above, so ``bench/crossings.toml`` adds them
as two more corners, and the last step of ``make crossings`` runs the drive
bench there on the extracted macro, as sign-off runs it, not on the schematic.
The figures come from ``make crossings`` on commit ca891ce, which ended at
22:23 UTC on 2026-12-24 after 7 min 19 s and exited without a failure; its last
step, ``signoff sim bench/crossings.toml drive --corner ss_3v0_hot,ff_3v6_cold``,
took about 1 min 20 s alone and left its log and table in
``build/signoff/crossings.gm``. The schematic figures of that run at the four
crossings and the start-up variants are those of the Results table above to the
digits printed. The input is the drive bench's: 400 mV peak-to-peak at 100 kHz
through 1 kOhm on each side, into 1 kOhm.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors, capacitors
     - drive.iout_pp_ua
     - Against 400 uA pp
     - Row
   * - ss_3v0_hot
     - ss
     - 3.0 V
     - 85 C
     - wcs
     - 347.2
     - -13.2 %
     - function_corners, 280 to 520
   * - ff_3v6_cold
     - ff
     - 3.6 V
     - -40 C
     - bcs
     - 449.2
     - +12.3 %
     - function_corners, 280 to 520

Both figures meet function_corners. signoff also judged function_typical there
and reports it missed at both, as expected: that row holds the typical
transistors alone, and the step counts only a miss of another row as a failure.
The locked corners, where the extracted macro gives 367.8 uA at ss_cold and
425.4 uA at ff_hot (``signoff run signoff/mallard_drive.toml`` on commit
8a72379), lie inside these two, so the output current before calibration spans
347.2 uA to 449.2 uA peak-to-peak over the operating range, and the system's
calibration has to cover that span.

Margins to watch
----------------

The output current at tt_bcs (434 uA) is 1.3 % inside the typical row's 440 uA,
because the degeneration resistor is at its low end. That row judges the tt
corner alone, but the system's calibration must cover the resistor spread
(366 uA to 434 uA between tt_wcs and tt_bcs), and with process, supply and
temperature the wider span of the section above.

The two tt crossings of mirror_n agree exactly, because the bench's only
resistor is the pin resistor of md_bias, which sets no current.

gate_stress at ss_3v6_cold (3.291 V, 9 mV inside the row) is set on both edges
of en by the trim switch xm306 of md_cmfb, gate at trim0 (low at code 4), drain
on the ladder's top tap tap7, which stands 0.31 V below the 3.6 V supply. Its
figure follows the supply one for one, so it is the device to watch if the
supply range widens.

The mirrors' load series device
-------------------------------

The run on commit bc10573 (schematic, ended 17:47 UTC on 2026-12-23) missed
gate_stress at ss_3v6_cold with 3.537 V. The series device xm6lc of a PMOS
mirror had its gate at vdd; while the enabled outputs clip into an open load,
the regulation amplifier pulls its source g6 to vss, and at 3.6 V on the slow
process the gate faced nearly the whole supply. xm6lc now takes its gate from
the mirror input ``in``, which sits a source-gate voltage below vdd in operation
and rises to vdd in power-down, so the power-down protection of the stopped
load stays. The NMOS mirror's xm6lc takes the same change towards vss. Both
layouts carry the new connection, and md_mirror_p and md_mirror_n end in
SIGNOFF PASS on their own configurations. In the run above the same case reads
2.909 V (vgs_clip_v), and the largest stress at that crossing moves to the
trim switch above.
