mallard-drive datasheet
=======================

mallard-drive is the excitation current driver of the impedance-measurement
peripheral on IHP SG13G2. It turns a differential sine voltage into a
differential current with a transconductance of 1 mS, so the nominal input of
400 mV peak-to-peak gives 400 uA peak-to-peak in an electrode and tissue load of
200 Ohm to 5 kOhm, from 1 kHz to 1 MHz, on 3.0 V to 3.6 V and -40 C to 85 C. The
circuit is the symmetrical fully differential OTA of *Wideband Fully
Differential Current Driver with Optimized Output Impedance for Bioimpedance
Measurements*, Section II. A degenerated sg13_hv input pair drives four output
mirrors built as improved regulated cascodes (Section II.B). Their regulation
devices run in weak inversion, so an output keeps its current down to about two
saturation voltages from a rail, and a balancing pair holds the drain-source
voltage of each mirror's input device at that of its output device. The high
output impedance that results keeps the load current nearly independent of the
load up to 1 MHz.

Error budget
------------

The table gives each error of the load current, the row that bounds it and its
figure at the worst corner. Every figure comes from run *ext* (see Results), with
transistors on the whole macro extracted. The last row compares the
real-number model with those transistors.

.. list-table::
   :header-rows: 1

   * - Term
     - Row
     - Worst figure
     - Corner
     - Netlist
     - Error in the load current
   * - Load over output impedance, 5 kOhm at 1 MHz
     - zout_1meg
     - Zdiff 220.9 kOhm
     - ff_hot
     - extracted
     - 2.26 % (5 kOhm / 220.9 kOhm) as a vector, 0.027 % in magnitude and
       1.30 degrees of lag
   * - Load over output impedance, 5 kOhm at 1 kHz
     - zout_1k (stretch)
     - Zdiff 198.0 MOhm
     - tt
     - extracted
     - 0.003 %
   * - Transconductance droop, 10 kHz to 1 MHz, 1 kOhm
     - gm_flat
     - 0.757 %
     - ff_hot
     - extracted
     - 0.76 %
   * - Distortion, 100 kHz, 1 kOhm
     - thd_100k
     - -71.5 dBc
     - tt
     - extracted
     - 0.026 % of the fundamental
   * - Distortion, 10 kHz, 5 kOhm, slow, 3.0 V
     - thd_5k
     - -73.2 dBc
     - ss_cold
     - extracted
     - 0.022 % of the fundamental
   * - Output common-mode error before trim, 30 samples
     - cm_error
     - 26.8 mV
     - tt
     - extracted
     - none in a floating load, see below
   * - Differential DC current, 30 samples
     - dm_dc
     - 6.2 uA
     - tt
     - extracted
     - DC, 3.1 % of the 200 uA peak
   * - Model against transistors, 100 kHz, 1 kOhm
     - model_gm
     - 0.28 %
     - ff_hot
     - model against extracted
     - 0.28 % in a system simulation that uses the model

The current error from the load is Rload / Zdiff, so you can scale it to your
own load. At 200 Ohm and 1 MHz it is 0.09 %. This is the magnitude of the vector
error, because at 1 MHz Zdiff is almost a pure capacitance, set by the 1 pF pad
on each output and about 0.4 pF of the driver's own. At ff_hot, the worst
corner of zout_1meg, the zout bench of run *ext* gives Z = 220.9 kOhm
(zdiff_1meg_kohm) at phi = -89.96 degrees (zdiff_1meg_deg). The load current is
I Z / (Z + Rload), and at 5 kOhm::

  Z / (Z + Rload) = 1 / (1 + 5 kOhm / (220.9 kOhm at -89.96 degrees))
  = 0.99973 at -1.30 degrees

The 2.26 % therefore appears as a phase lag of 1.30 degrees in the load current,
and its magnitude falls by only 0.027 %. Capacitance that you add at the outputs
(cable, electrode shield) lowers Zdiff at 1 MHz in inverse proportion to the
total, so count it in your own budget.

The mismatch rows are |mean| + 3 sigma of 30 fixed-seed samples. The output
common-mode error (mean +4.7 mV, sigma 7.4 mV) moves both outputs together, so
it drives no current through a floating load, but it shifts the compliance
window, and the trim removes it in steps of VDD/160. The differential DC
current (mean -0.16 uA, sigma 2.02 uA) flows through every load that conducts
DC, and the rule for a DC-blocked load is given under Ports.

The absolute transconductance is not part of the budget, because the system
calibrates it against a reference impedance. Before calibration the output
current at the nominal input is 367.8 uA to 425.4 uA peak-to-peak over the three
corners (row function_corners), and 347.2 uA to 449.2 uA peak-to-peak (0.868 mS
to 1.123 mS, -13.2 % to +12.3 % of 400 uA) over the whole operating range. The
low end is slow transistors at 85 C and 3.0 V with the resistors at their high
end, and the high end is fast transistors at -40 C and 3.6 V with the resistors
at their low end. Both ends come from the drive bench on the extracted macro at
those two crossings, the last step of ``make crossings`` on commit ca891ce
(Crossings, section Ends of the transconductance). Size the calibration
range from the wider span.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 3.0 V to 3.6 V, 0 V
     - vss is the substrate
   * - inp, inn
     - in
     - common mode VDD/2 - 0.05 V to VDD/2 + 0.15 V, differential +-0.3 V, in
       both modes
     - signal, from a source of up to 1 kOhm on each side; the source parks at
       VDD/2 in power-down
   * - outp, outn
     - out
     - 0.7 V to VDD - 0.95 V, common mode VDD/2
     - current outputs, the load must conduct DC
   * - iref
     - in
     - about 1 V
     - 20 uA reference current, sunk into an NMOS diode; present whenever en
       is high, high impedance when off
   * - trim2, trim1, trim0
     - in
     - static, vdd or vss
     - output common-mode trim, code 4 (100) is VDD/2
   * - en
     - in
     - static, vdd or vss
     - vdd runs the driver, vss powers it down; draws 2.2 uA to 5.8 uA when high

A positive differential input (inp above inn) drives current out of outp,
through the load and into outn.

The load must conduct DC. Nothing senses the differential output at DC, so
mirror mismatch alone sets a differential DC current of a few microamperes
(row dm_dc). Behind a DC-blocking capacitor that current charges the capacitor
until an output reaches its compliance limit, for example at 2 V/s with 2 uA
into 1 uF. If your electrodes block DC, the system must null the current with a
differential input offset of I/Gm. Bench cm_error prints that offset
(null_offset_mv) for each mismatch sample. Over the 30 samples of run *ext* at tt
it ranged from -3.9 mV to +4.3 mV, and the offset that your system applies must
cover at least that range.

Macro
-----

The driver is delivered as a hard macro of 476.0 um x 308.5 um (146,229 um2),
drawn whole by ``make layout`` into build/gds/mallard_drive.gds with its
abstract build/lef/mallard_drive.lef. Its origin is the lower left corner. Every
signal pin is a Metal5 strip 0.6 um wide that reaches 2 um into the macro from
its edge.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Centre x (um)
     - Layer
     - LEF direction and use
   * - outp
     - top
     - 126.0
     - Metal5
     - OUTPUT, SIGNAL
   * - outn
     - top
     - 350.0
     - Metal5
     - OUTPUT, SIGNAL
   * - inp
     - bottom
     - 212.5
     - Metal5
     - INPUT, SIGNAL
   * - iref
     - bottom
     - 220.45
     - Metal5
     - INPUT, SIGNAL
   * - en
     - bottom
     - 222.0
     - Metal5
     - INPUT, SIGNAL
   * - inn
     - bottom
     - 263.5
     - Metal5
     - INPUT, SIGNAL
   * - trim0, trim1, trim2
     - bottom
     - 300.0, 302.0, 304.0
     - Metal5
     - INPUT, SIGNAL
   * - vdd
     - ring, inner
     - 11.0 to 15.8 from each edge
     - TopMetal1 (top, bottom, straps), TopMetal2 (sides)
     - INOUT, POWER
   * - vss
     - ring, outer
     - 1.0 to 5.8 from each edge
     - TopMetal1 (top, bottom, straps), TopMetal2 (sides)
     - INOUT, GROUND

The supply rings are 4.8 um wide. vss is the outer ring and vdd the inner one,
and TopMetal1 straps 2 um wide cross the macro from side to side at the cells'
rails, four for vss and three for vdd, each a part of its pin. Connect the
chip's supplies to the rings or to the straps' ends on either side. A ptap ring
under the vss ring ties the substrate to vss all round the macro, and vss is
the substrate of every cell, so the macro needs no substrate pin of its own.
Keep noisy substrate currents away from its edge all the same.

The abstract obstructs Metal1 to Metal4 over the whole macro, Metal5 everywhere
but the pin strips, and TopMetal1 over md_bias's decoupling capacitor beside
the straps. TopMetal2 is free between the side rings. Use it for the chip's
supply straps only: the output mirrors lie under the top 70 um and their
regulated nodes carry 130 fF to 220 fF each, so a signal line over them couples
into the output current.

Route outp and outn to the electrodes as a pair of equal length, away from
clocks, and inp and inn likewise from the sine source. The drawn macro's own
wiring is given in the README's layout section, pair by pair.

Trim
----

The three trim pins select a tap of the rhigh string that sets the output common
mode. Each code above 4 raises it by VDD/160 (20.6 mV at 3.3 V), and each code
below 4 lowers it by the same. The measured columns give the output common mode
from VDD/2 at each code, from bench trim in run *ext*. The trim bench runs
without mismatch. In the pin columns 1 is vdd and 0 is vss.

.. list-table::
   :header-rows: 1

   * - Code
     - trim2 trim1 trim0
     - Nominal output CM
     - Nominal at 3.3 V, from VDD/2 (mV)
     - tt, 3.3 V (mV)
     - ss_cold, 3.0 V (mV)
     - ff_hot, 3.6 V (mV)
   * - 0
     - 0 0 0
     - VDD/2 - 4 VDD/160
     - -82.5
     - -78.7
     - -70.0
     - -85.2
   * - 1
     - 0 0 1
     - VDD/2 - 3 VDD/160
     - -61.9
     - -58.3
     - -51.5
     - -63.0
   * - 2
     - 0 1 0
     - VDD/2 - 2 VDD/160
     - -41.3
     - -37.9
     - -32.9
     - -40.8
   * - 3
     - 0 1 1
     - VDD/2 - VDD/160
     - -20.6
     - -17.5
     - -14.4
     - -18.5
   * - 4
     - 1 0 0
     - VDD/2
     - 0
     - 2.9
     - 4.2
     - 3.7
   * - 5
     - 1 0 1
     - VDD/2 + VDD/160
     - 20.6
     - 23.3
     - 22.7
     - 25.9
   * - 6
     - 1 1 0
     - VDD/2 + 2 VDD/160
     - 41.3
     - 43.8
     - 41.3
     - 48.2
   * - 7
     - 1 1 1
     - VDD/2 + 3 VDD/160
     - 61.9
     - 64.2
     - 59.8
     - 70.4

At tt the output common mode at code 4 is 1.653 V. Every step lies within
1.19 % of VDD/160 (row trim_step). To trim, measure the output common mode at
code 4 and choose the code that brings it closest to VDD/2. The residual is then
about half a step or less, 10 mV at 3.3 V, against the 26.8 mV of the cm_error
row before trim.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
     - In the benches
   * - Supply vdd
     - 3.0 V to 3.6 V
     - 3.3 V (tt), 3.0 V (ss_cold), 3.6 V (ff_hot)
   * - Temperature
     - -40 C to 85 C
     - 27 C (tt), -40 C (ss_cold), 85 C (ff_hot), and 85 C on the slow
       process for thd_5k
   * - Load
     - 200 Ohm to 5 kOhm differential, with a DC path
     - 1 kOhm, and 200 Ohm and 5 kOhm where a row names them
   * - Capacitance on each output
     - 1 pF to 10 pF to vss for a stable common-mode loop
     - 1 pF (pad and ESD) in every bench, 10 pF also for cm_pm
   * - Frequency
     - 1 kHz to 1 MHz
     - THD at 10 kHz and 100 kHz, AC sweeps from 100 Hz to 10 MHz
   * - Output current
     - 400 uA peak-to-peak differential, nominal
     - 400 uA peak-to-peak for the THD rows
   * - Input common mode
     - VDD/2 - 0.05 V to VDD/2 + 0.15 V
     - VDD/2
   * - Input differential
     - +-0.3 V
     - +-0.2 V nominal, +-0.3 V for the model's cubic fit
   * - Source impedance
     - up to 1 kOhm on each side
     - 1 kOhm on each side
   * - Reference current iref
     - 20 uA, sunk by the driver, present whenever en is high
     - 20 uA from vdd, or from a kit PMOS copy on its own supply in the
       start-up, power-down, wake and gate stress benches
   * - Enable en
     - static, tied to vdd or vss
     - through 10 kOhm, at vdd for every row of the specification
   * - Trim pins
     - static, tied to vdd or vss
     - through 10 kOhm, code 4 unless the bench steps the code

Device ratings
--------------

Every HV NMOS is at least 0.6 um long and every HV PMOS at least 0.5 um. These
are the shortest lengths for which the SG13G2 Process Specification (Sections
2.4 to 2.6) rates a gate-source voltage of 3.3 V, and it gives no rating below
them. The gate stress bench holds every gate within 3.3 V of its source and of
its drain over every case of both modes (row gate_stress, listed under Results).
In run *ext* the largest voltage is 3.151 V at ff_hot, from gate to drain of
the NMOS output cascode xm5 of md_mirror_n B (drain outp) on an edge of en with
the outputs open. At tt and ss_cold it is 2.938 V and 2.942 V, on the trim
switch of md_cmfb whose gate is at trim0 and whose source is on the ladder's top
tap, on an edge of en. The clip case with the outputs open reads 2.628 V at tt.
The series device xm6lc of each mirror takes its gate from the mirror input, and
so no longer sits with its gate at a rail (the Crossings document, section The
mirrors' load series device).

The process specification gives rppd a current density limit of 1.2 mA per um
of width (Section 2.8) and rhigh 0.6 mA/um (Section 2.9), and no voltage rating
for either. The kit's rppd model warns that V(i1,c) exceeds vmax in every run,
because its model card sets no vmax, so the warning is not a rating. The gate
stress bench puts a 0 V probe in series with every rppd and rhigh of the
extracted driver and takes the largest current over all of its cases (row
res_density, at most 100 % of the rating). In run *ext* the densest resistor is
the rppd at the iref pin of md_bias, with 66.2 uA/um (5.52 % of its rating) on an
edge of en at ff_hot. The densest rhigh is a segment of the en divider in
md_bias, with 26.6 uA/um (4.43 %) at ff_hot.

Differential DC current by device group
---------------------------------------

``make dm-shares`` runs the differential DC current bench at tt on the
schematics once for each group of devices, with 60 fixed-seed samples and every
device outside the group at its nominal size (the kit's mm_ok=0), and once with
every device drawn. The table is its run on commit b83a146 (ended 17:34 UTC),
when that bench was dm_error; cm_error now measures the same current. The share is each group's
part of the sum of the groups' variances. The whole driver's sigma there is
2.09 uA, and the root sum of the groups is 2.24 uA, the difference being the
spread of 60 samples.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Sigma
     - Share
   * - Split tails
     - md_input xm2a, xm2as, xm2b, xm2bs
     - 1.75 uA
     - 61 %
   * - PMOS 1:5 ratio
     - md_mirror_p xm3, xm4
     - 0.88 uA
     - 15 %
   * - NMOS 1:5 ratio
     - md_mirror_n xm3, xm4
     - 0.76 uA
     - 11 %
   * - PMOS 0.9 copy
     - md_mirror_p xm4c
     - 0.50 uA
     - 5 %
   * - Input pair
     - md_input xm1a, xm1b
     - 0.46 uA
     - 4 %
   * - Injection devices
     - md_mirror_n xminj
     - 0.39 uA
     - 3 %

The cascodes and regulation devices of both mirrors, the degeneration, the CMFB
and the bias add under 0.05 uA each. The tails set most of the spread, but
larger tails raised the powered-down output leakage over row pd_leak, so they
keep their size (see the design failure notes). The mirror units were
lengthened instead, which took the PMOS ratio from 1.34 uA and the NMOS ratio
from 1.11 uA, and the copy from 0.75 uA, in the same kind of run on the earlier
cells.

Results
-------

The tables of this datasheet come from run *ext* below, unless a table names
another run. The corners are tt (3.3 V, 27 C), ss_cold (slow, 3.0 V, -40 C) and
ff_hot (fast, 3.6 V, 85 C). The verdict of ``make test`` is the sign-off.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Ended (UTC)
     - Netlist
   * - ext
     - ``signoff run signoff/mallard_drive.toml`` at commit 8a72379: every row
       at every corner and every planted fault, verdict SIGNOFF PASS, 25 min
       27 s on a machine shared with other runs
     - 2026-12-24 03:44
     - the drawn macro, extracted flat (capacitance only): every cell and the
       wires between them
   * - nmirror, pmirror
     - ``signoff run signoff/md_mirror_n.toml`` and
       ``signoff run signoff/md_mirror_p.toml`` in the clean-clone CI run of
       commit 7836ce8, whose cells are those of 8a72379, verdict SIGNOFF PASS
       for both
     - 2026-12-24 03:49
     - the mirror cell alone, extracted

Kind *spec* marks a row of the specification's locked limits, *stretch* a
stretch row, which is printed and gates nothing, and *project* a row that the
project added. An empty cell is a corner that the row does not judge. The
mismatch rows give |mean| + 3 sigma of 30 fixed-seed samples at tt.

.. list-table::
   :header-rows: 1

   * - Row
     - Kind
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Run
   * - function_typical, output current at 400 mV peak-to-peak, 100 kHz, 1 kOhm
     - spec
     - 360 to 440 uA pp
     - 393.5
     -
     -
     - ext
   * - function_corners, the same
     - spec
     - 280 to 520 uA pp
     - 393.5
     - 367.8
     - 425.4
     - ext
   * - zout_1meg, differential output impedance at 1 MHz
     - spec
     - at least 100 kOhm
     - 225.5
     - 224.9
     - 220.9
     - ext
   * - zout_1k, the same at 1 kHz
     - stretch
     - at least 20 MOhm
     - 198.0
     -
     -
     - ext
   * - gm_flat, transconductance change from 10 kHz to 1 MHz, 1 kOhm
     - spec
     - at most 2 %
     - 0.560
     - 0.426
     - 0.757
     - ext
   * - thd_100k, THD at 400 uA pp, 100 kHz, 1 kOhm
     - spec
     - at most -50 dBc
     - -71.5
     - -72.9
     - -80.2
     - ext
   * - thd_5k, THD at 400 uA pp, 10 kHz, 5 kOhm, at -40 C
     - spec
     - at most -40 dBc
     -
     - -73.2
     -
     - ext
   * - thd_5k, the same at 85 C on the slow process, 3.0 V
     - spec
     - at most -40 dBc
     -
     - -73.7
     -
     - ext
   * - thd_10k, THD at 400 uA pp, 10 kHz, 1 kOhm
     - stretch
     - at most -60 dBc
     - -71.8
     -
     -
     - ext
   * - cm_error, output common-mode error before trim
     - spec
     - within 60 mV
     - 26.8
     -
     -
     - ext
   * - cm_pm, common-mode loop phase margin, 1 pF
     - spec
     - at least 50 deg
     - 66.8
     - 66.1
     - 65.8
     - ext
   * - cm_pm, the same with 10 pF
     - spec
     - at least 50 deg
     - 85.5
     - 85.5
     - 84.9
     - ext
   * - idd, supply current at the vdd pin
     - spec
     - at most 3.0 mA
     - 1.74
     -
     -
     - ext
   * - step_overshoot, output current overshoot for a +-100 mV step
     - spec
     - at most 10 %
     - 1.8e-5
     - 4.1e-5
     - 1.6e-6
     - ext
   * - startup, settling after a 10 us supply ramp
     - spec
     - at most 20 us
     - 0
     - 0
     - 0
     - ext
   * - reg_pm_n, NMOS regulation loop phase margin, 200 Ohm
     - project
     - at least 50 deg
     - 85.5
     - 85.0
     - 85.7
     - ext
   * - reg_pm_n, the same with 5 kOhm
     - project
     - at least 50 deg
     - 85.9
     - 85.4
     - 86.7
     - ext
   * - reg_pm_p, PMOS regulation loop phase margin, 200 Ohm
     - project
     - at least 50 deg
     - 84.1
     - 83.4
     - 84.5
     - ext
   * - reg_pm_p, the same with 5 kOhm
     - project
     - at least 50 deg
     - 83.9
     - 83.3
     - 84.5
     - ext
   * - trim_step, worst step against VDD/160
     - project
     - at most 10 %
     - 1.04
     - 1.17
     - 1.19
     - ext
   * - trim_code4, output CM from VDD/2 at code 4
     - project
     - within 60 mV
     - 2.9
     - 4.2
     - 3.7
     - ext
   * - dm_dc, differential DC current at zero input, 1 kOhm
     - project
     - within 10 uA
     - 6.2
     -
     -
     - ext
   * - gate_stress, largest gate voltage of any device over every case of both
       modes
     - project
     - at most 3.3 V
     - 2.94
     - 2.94
     - 3.15
     - ext
   * - res_density, largest current density of any rppd or rhigh over every
       case of the gate stress bench, in percent of its rating
     - project
     - at most 100 %
     - 5.22
     - 4.65
     - 5.52
     - ext
   * - pd_idd, supply current 1 ms after en falls
     - project
     - at most 1 uA
     - 0.071
     - 0.012
     - 0.330
     - ext
   * - pd_leak, current into an output held at 0.9 V or VDD - 0.9 V, powered
       down
     - project
     - at most 10 nA
     - 2.59
     - 0.084
     - 8.87
     - ext
   * - wake_us, time from en rising until the output current and common mode
       settle
     - project
     - at most 10 us
     - 0.265
     - 0.409
     - 0.278
     - ext
   * - mode_charge, charge into the load after an edge of en
     - project
     - at most 1 nC
     - 1.8e-5
     - 1.0e-5
     - 8.2e-6
     - ext
   * - startup_cm, output CM from VDD/2 after start-up
     - project
     - within 30 mV
     - 2.9
     - 4.2
     - 3.7
     - ext
   * - startup_idd, supply current after start-up, with iref
     - project
     - 1.38 to 2.06 mA
     - 1.79
     - 1.76
     - 1.81
     - ext
   * - model_gm, model against transistors at 100 kHz
     - spec
     - at most 2 %
     - 0.055
     - 0.12
     - 0.28
     - ext
   * - model_gm_fit, transconductance that the model carries
     - project
     - 0.7 to 1.3 mS
     - 0.985
     - 0.920
     - 1.063
     - ext
   * - mirror_zout_1meg, one NMOS mirror alone at 1 MHz
     - spec
     - at least 150 kOhm
     - 1014
     - 1005
     - 901
     - nmirror
   * - mirror_zout_1meg, one PMOS mirror alone at 1 MHz
     - spec
     - at least 150 kOhm
     - 1264
     - 1227
     - 1217
     - pmirror

Every row meets its limit in run *ext*. Some operating points were found only
by the transient fallback of ngspice, which the run notes for decks powerdown
and wake, and which the model bench and the gate stress bench report for their
DC, power-down, wake and en edge runs. The own rows of the three other drawn
cells are in the README.

Compliance and supply current
-----------------------------

The model bench measures the compliance of the outputs with the input held at
the nominal peak (200 uA) and the differential output voltage swept by a
source, for both polarities. The limit is the point at which the current has
fallen by 1 %. There one output sits at its upper limit and the other at its
lower limit, and the common mode has moved away from its value at zero input,
because the common-mode loop loses its hold once one output leaves saturation.
The figures come from the model bench in run *ext*, transistors on the whole
macro extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 3.3 V
     - ss_cold, 3.0 V
     - ff_hot, 3.6 V
   * - Lowest output voltage
     - 0.597 V
     - 0.686 V
     - 0.509 V
   * - Highest output voltage
     - 2.536 V (VDD - 0.764 V)
     - 2.302 V (VDD - 0.698 V)
     - 2.714 V (VDD - 0.886 V)
   * - Output common mode at zero input
     - 1.653 V
     - 1.504 V
     - 1.804 V
   * - Largest differential peak voltage
     - 1.94 V
     - 1.62 V
     - 2.20 V
   * - Largest load at 200 uA peak
     - 9.7 kOhm
     - 8.1 kOhm
     - 11.0 kOhm

The port table's range of 0.7 V to VDD - 0.95 V lies inside these limits at
every corner. Note that the upper limit lies furthest below VDD at ff_hot, not
at ss_cold, so ff_hot sets the VDD - 0.95 V of the port table. The 5 kOhm load
of row thd_5k needs 1.0 V peak differential, 0.5 V on each output around the
common mode, and gives -73.2 dBc at -40 C and -73.7 dBc at 85 C, at 3.0 V on
the slow process.

The driver is class A, and its supply current is set by the bias. Bench idd
measures the vdd pin alone at zero input with 1 kOhm, without the 20 uA
reference. The start-up bench measures the whole supply with the reference
after a 10 us ramp. Both come from run *ext*.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Row
   * - vdd pin, without iref
     - 1.74 mA
     -
     -
     - idd, at most 3.0 mA
   * - vdd with iref, after start-up
     - 1.79 mA
     - 1.76 mA
     - 1.81 mA
     - startup_idd, 1.38 to 2.06 mA

Power-down
----------

Pin en at vss powers the driver down, and en at vdd runs it. en drives no
inverter and no clamp. It gates one NMOS switch in md_bias, in the iref path
between the pin resistor and the reference diode, through a divider at 0.8 of
its level. With the switch open, vbn decays through the reference diode to vss,
the NMOS copy stops and vbp rises to vdd. Every other branch hangs from vbn or
vbp, so every branch stops, and the rhigh string of the common-mode reference
opens at both ends (a PMOS switch on vbp at its head, an NMOS switch on vbn at
its foot). The decay is subthreshold, so the supply current falls slowly after
en falls and is judged 1 ms later. en draws 2.2 uA to 5.8 uA while high and
nothing while low.

Bring iref up before you raise en and keep it while en is high. In power-down
you can turn the reference off, and the pin then floats, or leave it on, and the
pin rises to the reference's supply while no current flows. Keep the inputs
inside their common-mode range in both modes. A sine source that parks at VDD/2
does this.

At 3.6 V a gate at one rail over a channel at the other would see 3.6 V, above
the 3.3 V VGS maximum of the process specification for HV MOS. Every stopped
current source whose drain would settle at the rail opposite its gate has a
series device with its gate tied to the rail that its drain approaches, so its
drain stops a threshold short of that rail. The enable path's own series device
has its gate on a tap at 0.75 VDD of a PMOS diode stack, because with en high
and the reference absent the whole path falls to vss. Stacks of long PMOS diodes
hold each open output and the open string near VDD/2. When en falls with an
open output clipped at a rail, diode clamps on the output cascodes' gates and
series devices on the CMFB pair drains keep every gate under 3.3 V while the
stopping mirrors release the output.

The figures come from transistors on the whole macro extracted, in run *ext*
(see Results), except the en pin current and the supply current at 10 ms. That comes from an operating point of the
schematic netlist, run on its own on 2026-12-23.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Row
   * - Supply current 1 ms after en falls
     - at most 1 uA
     - 0.071 uA
     - 0.012 uA
     - 0.330 uA
     - pd_idd
   * - Supply current 10 ms after en falls
     -
     - 0.061 uA
     - 0.0041 uA
     - 0.323 uA
     - none, from bench powerdown run to 10 ms by ``make mode-curves`` at
       commit 38474da
   * - Current into an output held at 0.9 V or VDD - 0.9 V
     - at most 10 nA
     - 2.59 nA
     - 0.084 nA
     - 8.87 nA
     - pd_leak
   * - Wake time
     - at most 10 us
     - 0.265 us
     - 0.409 us
     - 0.278 us
     - wake_us
   * - Mode charge
     - at most 1 nC
     - 1.8e-5 nC
     - 1.0e-5 nC
     - 8.2e-6 nC
     - mode_charge
   * - Largest gate voltage, settled power-down state
     -
     - 2.67 V
     - 2.30 V
     - 2.94 V
     - none, figure vgs_settled_v of bench overstress
   * - Largest gate voltage over every case
     - at most 3.3 V
     - 2.94 V
     - 2.94 V
     - 3.15 V
     - gate_stress
   * - Largest current density of any rppd or rhigh over every case, in
       percent of its rating
     - at most 100 %
     - 5.22 %
     - 4.65 %
     - 5.52 %
     - res_density
   * - en pin current while en is high
     -
     - 3.5 uA
     - 2.2 uA
     - 5.8 uA
     - none, operating point of the schematic, 2026-12-23

The mode charge is 8 fC to 18 fC, because the two halves of the drawn macro
are not exact mirror images, and the bench prints it as it comes. The settled
figure at ff_hot comes with the reference off, the inputs at the high edge of
their range and the outputs open, from gate to drain of a device of md_mirror_p
A, the 10 uA feed of its balancing stack, with its gate on vbn. Over every
case the largest figure at ff_hot, 3.15 V, is the gate-drain voltage of the NMOS
output cascode of md_mirror_n B, whose drain is outp, while en rises and falls
again with the inputs low and the outputs open. At tt and ss_cold the largest
is 2.94 V, on md_cmfb's trim switch whose gate is trim0, on an edge of en. The
densest resistor at every corner is the rppd at md_bias's iref pin, which
carries 66.2 uA/um at ff_hot, 5.52 % of its 1.2 mA/um rating. The extracted
macro names its devices by number, so the figures name the nets.

.. figure:: mode_curves.png

   A power-down and a wake at every corner, transistors on the whole macro
   extracted, drawn by ``make mode-curves`` (bench/mode_curves.py) from its own
   signoff sim runs at commit 38474da (2026-12-24, started 04:22 UTC) into
   build/signoff/mode_curves and build/signoff/mode_curves.wake. Left: supply
   current after en falls
   (bench powerdown). Right: output current and supply
   current when en rises with +100 mV of differential input into 1 kOhm (bench
   wake).

Noise and supply rejection
--------------------------

The figures below come from ``make noise`` at commit 5c0479e (started
2026-12-24 03:47 UTC), transistors on the whole macro extracted, with the inputs
at mid-supply through 1 kOhm each, 1 kOhm of load and trim code 4. doc/noise.rst,
which that run writes, has the method and every figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1 kHz
     - 100 kHz
     - 1 MHz
   * - Differential output current noise, tt
     - 223.7 pA/rtHz
     - 36.7 pA/rtHz
     - 31.5 pA/rtHz
   * - The same, worst corner
     - 223.7 pA/rtHz (tt)
     - 38.3 pA/rtHz (ff_hot)
     - 33.3 pA/rtHz (ff_hot)
   * - Differential output current per volt on vdd, tt, largest of 30
       mismatch samples
     - 23.4 nA/V
     - 24.0 nA/V
     - 160.6 nA/V
   * - Output common mode per volt on vdd, tt
     - 495 mV/V
     - 495 mV/V
     - 479 mV/V

From 100 Hz to 10 MHz the output current noise is 89.7 nA rms at tt and at most
92.2 nA rms (ff_hot), against 141 uA rms of signal at 400 uA peak-to-peak. The
density rises towards low frequencies, where flicker noise dominates. The
output common mode follows half of any ripple on vdd by design, because its
reference is a tap of a string across the supply. It moves both outputs together
and drives no current through a floating load, so give vdd a clean supply if
your electrodes are not floating.

Model
-----

model/mallard_drive.sv is a real-number SystemVerilog model of the driver for
chip verification in Icarus Verilog (``iverilog -g2012``). Its equations are:

* core current i = gm v + g3 v^3, with v the differential input delayed by
  delay_s
* output node, each output R parallel to C, so the load sees 2 R parallel to C/2
  and the differential output voltage settles towards i / (1/(2 R) + 1/Rload)
* compliance, where the differential output voltage is held within
  vout_max_v - vout_min_v and the outputs stay centred on vcm_v until one of
  them reaches its limit, after which the common mode gives way
* power-down, where the core current is zero while en is low and for wake_s
  after it rises, and each output's R is rout_pd_ohm while the core is off

It carries no mismatch (so no differential DC current and no common-mode error),
no noise, no trim, no common-mode loop, no start-up and no current limit beyond
compliance. The third-order term is fitted over +-0.3 V of input, so do not
drive the model beyond that range. Each parameter set holds for one corner. The
model updates every step_s with the exact solution of the output node for an
input that moves linearly across the step, so it neither leads nor lags.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Unit
     - Function
   * - vin_v
     - in, real
     - V
     - differential input voltage, inp - inn
   * - rload_ohm
     - in, real
     - Ohm
     - differential load, 0 or less is a short
   * - voutp_v, voutn_v
     - out, real
     - V
     - output voltages
   * - iout_a
     - out, real
     - A
     - load current, positive out of outp through the load
   * - en
     - in, logic
     -
     - 1 runs the model, 0 (or x, z) powers it down

The model bench (bench/model.py) takes every parameter from transistor runs at
the corner, on the whole macro extracted. Two AC runs give the open-circuit
differential voltage and the differential output impedance. A DC sweep with the
outputs shorted gives the transfer, and two DC sweeps of the output voltage give
the compliance. An AC run with en low gives the power-down output resistance,
and a run of the wake deck gives the wake delay. The figures are from run *ext*.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Taken from
     - tt
     - ss_cold
     - ff_hot
   * - gm_s (S)
     - open-circuit differential voltage over differential output impedance at
       1 kHz, which is the short-circuit value
     - 0.9848e-3
     - 0.9202e-3
     - 1.0635e-3
   * - g3_a_per_v3 (A/V^3)
     - least-squares fit of a1 v + a3 v^3 to the odd part of the shorted
       transfer over +-0.3 V
     - -25.1e-6
     - -17.5e-6
     - -0.90e-6
   * - delay_s (s)
     - phase lag of the short-circuit transconductance at 1 MHz
     - 20.7e-9
     - 18.0e-9
     - 24.3e-9
   * - rout_ohm (Ohm)
     - half the inverse of the real part of the differential output
       admittance at 1 kHz
     - 206.6e6
     - 300.2e6
     - 56.2e6
   * - cout_f (F), with the 1 pF pad of the benches
     - twice the imaginary part of the differential output admittance at
       1 MHz, over 2 pi f
     - 1.411e-12
     - 1.416e-12
     - 1.441e-12
   * - vcm_v (V)
     - the shorted transfer at zero input
     - 1.653
     - 1.504
     - 1.804
   * - vout_min_v, vout_max_v (V)
     - output voltage sweeps at the nominal peak input, where the current falls
       by 1 %
     - 0.597, 2.536
     - 0.686, 2.302
     - 0.509, 2.714
   * - rout_pd_ohm (Ohm)
     - the real part of the differential output admittance at 1 kHz, powered
       down, half its inverse
     - 95.7e6
     - 8.59e9
     - 192e6
   * - wake_s (s)
     - wake_us of a run of bench/wake.sp that the model bench makes itself
     - 0.265e-6
     - 0.409e-6
     - 0.278e-6
   * - step_s (s)
     - set by your testbench, 1 ns by default
     - 10e-9 in the bench
     - 10e-9
     - 10e-9

The bench writes the corner's parameters as Icarus parameter overrides to
model.cf in its run folder (for run *ext* at tt,
build/signoff/mallard_drive/spec/model/tt/model.cf). They name the bench's own
top module, mallard_drive_run, so change the hierarchy to that of your
testbench. For another corner, run ``signoff sim signoff/mallard_drive.toml model
--corner CORNER``.

The bench then runs the transistors and the model with the same sine of
400 uA peak-to-peak at 100 kHz into 1 kOhm, and compares the fundamentals as
phasors, so a wrong sign or a lag counts as well as the magnitude. The transistor
run is not used in the fit.

.. list-table::
   :header-rows: 1

   * - Figure at 100 kHz, 400 uA peak-to-peak
     - tt
     - ss_cold
     - ff_hot
   * - Transconductance, transistors
     - 0.9840 mS
     - 0.9195 mS
     - 1.0634 mS
   * - Transconductance, model
     - 0.9840 mS
     - 0.9196 mS
     - 1.0634 mS
   * - Phase of the model against the transistors
     - +0.031 deg
     - -0.067 deg
     - +0.163 deg
   * - THD, transistors
     - -71.5 dBc
     - -72.9 dBc
     - -80.2 dBc
   * - THD, model
     - -71.6 dBc
     - -73.0 dBc
     - -102.6 dBc
   * - Row model_gm, phasor error
     - 0.055 %
     - 0.12 %
     - 0.28 %

The magnitudes agree within 0.01 %, and what remains is phase. At ff_hot the
fitted third-order term is small (g3_a_per_v3 -0.90e-6 A/V^3), so the model's
THD there lies far below that of the transistors. Without the delay
term the error was 0.65 % to 0.84 % (design failure notes, *Model timing against
the transistors*).

Curves
------

doc/sweeps.rst also holds the model's transconductance and THD against
frequency and its current error against load, with their CSV files. Those
sweeps were made on the circuit before the rated gate lengths and have not been
rerun.

.. figure:: noise.png

   Differential output current noise density at tt, ss_cold and ff_hot,
   transistors on the whole macro extracted, from the ``make noise`` run at
   commit 5c0479e (2026-12-24, started 03:47 UTC).

.. figure:: supply_rejection.png

   Differential output current and output common mode per volt of ripple on
   vdd at tt, without mismatch and for 30 fixed-seed mismatch samples, from the
   same run.

.. figure:: mallard_drive_layout.png

   The macro as drawn by ``make layout`` (476.0 um x 308.5 um), written from
   build/gds by layout/png.py.

.. figure:: sweep_zout.png

   Differential output impedance against frequency, transistors with every
   cell extracted, at tt, ss_cold and ff_hot, from the ``make sweeps`` run at
   commit 5e3f601 of 2026-12-23 (started 08:39 UTC, recorded in
   doc/sweeps.rst). It was made on the circuit before the rated gate lengths
   and has not been rerun.

.. figure:: sweep_thd_amplitude.png

   THD of the load current against amplitude, from the real-number model with
   the parameters of the model bench at tt, from the same ``make sweeps`` run
   at commit 5e3f601. It was made on the circuit before the rated gate lengths
   and has not been rerun. The shaded part lies beyond the +-0.3 V input range
   over which the third-order term was fitted, so the clipping at 1 kOhm there
   is an extrapolation.

.. figure:: md_mirror_n.png

   md_mirror_n as drawn by ``make layout`` (83.4 um x 44.0 um), written from
   build/gds by layout/png.py.

.. figure:: md_mirror_p.png

   md_mirror_p as drawn by ``make layout`` (122.3 um x 48.3 um), written from
   build/gds by layout/png.py.

.. figure:: md_input.png

   md_input as drawn by ``make layout`` (103.6 um x 44.6 um): the two pair rows
   in common centroid between the crossed tail rows, the degeneration segments
   at the right.

.. figure:: md_cmfb.png

   md_cmfb as drawn by ``make layout`` (214.9 um x 98.3 um): the 160 string
   units in four rows of 40 with the trim tree beside the taps, the cross-quad
   with a substrate tie between its columns, the load row, and the keeper
   stacks.

.. figure:: md_bias.png

   md_bias as drawn by ``make layout`` (37.5 um x 44.6 um), with the decoupling
   capacitor over the divider and the tap stack.

Netlists, stretch rows and open items
-------------------------------------

Every cell is drawn and passes DRC and LVS in its own configuration, and the
macro passes DRC, LVS and the LEF check in signoff/mallard_drive_macro.toml.
Every part of N+Activ in the drawn cells and the macro lies within 20 um of a
substrate tie (LU.b) in ``make latchup``, which checks it part by part, as the
kit's deck run by the DRC check does not (clean-clone CI run of 49c911e,
2026-12-25; ``make test`` runs it on every landing).
Every run of the driver's configuration simulates the whole macro extracted flat
with capacitance only, unless it is given ``--schematic``, so every row in the
results table is a transistor figure on the macro's extraction, except
model_gm, which compares the model with those transistors. The README
sets these figures beside a run of the same benches on the schematics. Note
that the two runs draw different mismatch samples, because the extraction lists
every finger as its own device.

The two stretch rows, zout_1k and thd_10k, are printed and gate nothing. Both
are met in run *ext*, with 198.0 MOhm and -71.8 dBc.

The open list, signoff/pending, holds these items of the driver. ``make test``
prints it at its end. Its other items belong to the sine source of the
specification's later release (the README, section Sine source): two of its
THD rows, the synthesised counter in CI's chain benches, a dip of its output
common mode when en rises, the layouts of its four new cells with their planted
layout fault, and CI's time.

.. list-table::
   :header-rows: 1

   * - Item
     - Reason
   * - dc_blocked_load
     - The driver has no differential DC servo, so a load behind a DC-blocking
       capacitor drifts to compliance unless the system nulls the current with
       an input offset (Ports).
