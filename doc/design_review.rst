Design review
=============

The plan of mallard-drive was reviewed before any circuit was drawn. The
reviewers had only the specification and the plan, worked concrete cases by hand
from the kit's process specification and model files, and reported a fault only
with its failing case. A second reading of the plan later added four cases
(R8 to R11). Nothing in either review of the plan was simulated. A reading of
the first cut's schematic added R12, which a diagnosis run at tt confirmed. The
later changes to the input stage and the PMOS mirror (longer devices, the copy
cascode's gate, the drawn mirrors) were reviewed in the same way, by hand and
from logged runs, and added R13 and R14. The plan of the power-down mode was
read against the netlists of every cell by a reviewer with no part in it, by
hand, which added R15 to R19. A probe deck measured the starved operating point
of the netlists before the change (R15) and the split of the CMFB's lag (R19).
The plan for the rated gate lengths and the drawn top level was read in the same
way against the netlists, scripts and configurations of the five drawn cells,
with schematic probes of resized copies of md_cmfb and md_mirror_n, DRC and
extraction of the cells, and a two-line ngspice deck, which added R20 to R24.
The plan of the sine source was read in the same way by three reviewers, each
hunting one kind of failure, with small decks of a plain level shifter, of the
bias copies and of a stand-in chain, and exact sums of the weighted square
waves, which added R25 to R34. The last column names the row or run that now
covers each case, or says that the case is still open.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The transconductance was written B/(R_deg + 2/gm1). With R_deg between
       the sources and split tails the pair gives 2 v_id/(R_deg + 2/gm1), so
       B = 5 and 3.3 kOhm give about 2 mS and 805 uA peak-to-peak at the
       nominal input.
     - blocking
     - Gm = (B + k B_n)/(R_deg + 2/gm1), with R_deg near 7.9 kOhm.
     - rows function_typical and function_corners (bench drive)
   * - R2
     - The NMOS mirror took a unit copy plus the quiescent CMFB current, so the
       N side sank 750 uA against 500 uA sourced and the loop could balance
       only by starving the correction, about 1 V of CM error.
     - blocking
     - Copy ratio k = 0.9 and a small injection device beside each NMOS output
       device, under its regulated cascode, carrying 50 uA at balance.
     - rows cm_error, idd and function_typical; drive prints the output CM
   * - R3
     - The correction entered the 900 um2 gate node of the NMOS mirror, a pole
       near 34 MHz against a 20 to 28 MHz CM crossover, so the margin was 35
       to 46 degrees at 1 pF.
     - serious
     - Correction at the regulated node (R2), a DDA with low-impedance loads,
       crossover computed at the smallest load capacitance.
     - row cm_pm at every corner with 1 pF and 10 pF (bench cm_loop)
   * - R4
     - The differential DC gain is above 10^4. A bench with only 1 pF on each
       output has no differential DC path, so a 3 uA mismatch drives both
       outputs to compliance and the CM figure is that of clipped outputs.
     - serious
     - Every bench keeps a DC path across the outputs: the row's load, or a
       1 GH inductor where the row measures without load.
     - decks of cm_error, zout and cm_loop
   * - R5
     - At ss_cold a weak-inversion regulation device needs about 0.79 V of
       Vgs. With 0.15 V of cascode Vdsat the 5 kOhm swing (1.0 V to 2.0 V)
       kept at most 0.05 V, and the CMFB sense tails ran out at 1.0 V.
     - serious
     - Cascode Vdsat 0.10 V, sense tails at 0.15 V, headroom recomputed with
       the slow-corner thresholds.
     - row thd_5k at -40 C and 85 C on the slow corner
   * - R6
     - At 3.6 V the trim inverters put the whole supply on a gate, and a
       clipped output pulled a regulation gate to about 3.45 V of Vgs, above
       the 3.3 V rating.
     - serious
     - Inverter-free pass tree with taps near VDD/2, each cascode gate clamped
       to its source by two diode-connected devices, long gates where a gate
       can swing over 2 V.
     - row gate_stress at every corner (bench overstress, open outputs, every
       device); row startup
   * - R7
     - With VDD/2 - 0.15 V of input common mode and 0.3 V differential, the
       pair sources sat about 0.22 V above vss at ss_cold and the tails left
       saturation.
     - minor
     - Input common mode limited to VDD/2 -0.05 V to +0.15 V, tails at a Vdsat
       of 0.15 V.
     - bench drive at ss_cold; port table of the README
   * - R8
     - A load behind a DC-blocking capacitor (1 kOhm with 1 uF of electrode)
       has no DC path. A 2 uA mismatch current charges it at 2 V/s, so the
       outputs reach compliance in about half a second, and no bench sees it
       because every deck has a resistive path.
     - serious
     - The port table states that the load must conduct DC, or that the
       system nulls the differential DC current through an input offset. The
       DC current and the offset that nulls it are measured over mismatch. The
       driver itself has no differential DC servo, so this case stays listed.
     - row dm_dc (bench cm_error, 30 samples); pending key dc_blocked_load
   * - R9
     - The step row can't show that the regulation loops are stable, because a
       cascode passes its mirror's current while its loop rings. A loop with
       almost no margin disturbs the load current by about 2 %.
     - serious
     - Loop gain of the NMOS and PMOS regulation loops, opened at the
       regulation device's gate without moving the operating point, with
       200 Ohm and 5 kOhm loads.
     - rows reg_pm_n and reg_pm_p at every corner (bench reg_loop)
   * - R10
     - The start-up row times the settling to the common mode's own final
       value, so outputs stuck near a rail pass it.
     - serious
     - Rows on the final output common mode and the final supply current of
       the start-up run.
     - rows startup_cm and startup_idd at every corner (bench startup)
   * - R11
     - Every bench ties the trim pins to code 4, so swapped trim bits, a wrong
       tap or a dead switch on any other path go unseen.
     - serious
     - A bench steps through all eight codes and holds each step to VDD/160.
       A planted fault swaps the trim0 and trim1 gates.
     - rows trim_step and trim_code4 at every corner (bench trim); fault
       swapped_trim_bits
   * - R12
     - The PMOS copy cascode xm5c shared its gate g5 with the regulated output
       cascode, so the output voltage moved the copy current, and the other
       side's NMOS mirror turned that into a differential output conductance.
       With g5 held still for xm5c alone, the differential Zout at 1 kHz rose
       from 34 MOhm to 167 MOhm at tt.
     - minor
     - xm5c takes its gate from vc2 of the balancing stack, which only the
       supply moves, at the density of xm2bb, so xc sits at the level of x
       and a and the copy pair keeps equal Vds.
     - row zout_1k (166.8 MOhm at tt on the schematic after the change)
   * - R13
     - The split tails of 160u/4u copied the 16u/2u reference diode, so their
       length terms gave 103 to 109 uA instead of 100 uA (``signoff sim`` of
       the mirror_p bench at the three corners, extracted mirror). The PMOS outputs then
       sourced about 533 uA against 480 uA of NMOS copy, the injection had to
       carry 53 uA where the CMFB balances at 50 uA, and the output CM moved
       by 8 to 13 mV.
     - minor
     - Each tail is two 160u/2u devices in series, every part at the diode's
       own length, which gives 99.1 to 100.8 uA at the three corners.
     - rows cm_error, startup_cm, startup_idd and function_typical; the
       mirror_p bench prints its input current
   * - R14
     - The copy cascode xm5c (20 um fingers) and the regulation and balancing
       devices xm6 and xm6bb of both mirrors (12 um fingers) may lie outside
       the finger width over which the kit's MOS model was fitted, taken as
       10 um at most. The kit's files on this machine state no limit either
       way. The width terms move their Vgs by less than 1 mV, so no row moves.
     - minor
     - Fingers of 10 um (xm5c, 18 fingers), 9 um (PMOS xm6 and xm6bb, 8
       fingers) and 8 um (NMOS xm6 and xm6bb, 6 fingers), drawn so in both
       mirror layouts.
     - the mirror configurations' DRC and LVS
   * - R15
     - Starving the driver leaves stopped current sources with the gate at one
       rail and the drain at the other once the rest is long. At ff_hot xmn1
       of md_bias reaches 3.16 V at 1 ms, 3.36 V at 10 ms and about 3.5 V at
       the leakage floor, and xm18, xm19, xm5c, xm2bbl and xm6l pass 3.3 V
       within about 10 ms, so a bench that looks 1 ms after en falls misses
       it. Open outputs float to about 24 mV, which puts the PMOS output
       cascodes and the CMFB sense devices near 3.58 V.
     - serious
     - The settled power-down state is an operating point with en low. Each
       such device has a series device whose gate is tied to the rail that
       its drain approaches (xmn1c; xm18c for xm18 and xm19; xm5cc; xm2blc
       in both mirrors; xm6lc, gated from the mirror input, which rests at
       that rail), and a stack of long PMOS diodes on each
       output holds it near mid-supply.
     - row gate_stress at every corner (bench overstress, twelve settled
       cases with the reference on and off, inputs at both edges, outputs
       open and held); row pd_leak
   * - R16
     - The enable path puts a gate at vdd over a channel at vss: on a rising
       edge after a rest, at rest with the reference off, and with en high
       before iref.
     - serious
     - The path device's gate sits on a tap at 0.75 VDD and the switch's gate
       on a divider at 0.8 of en, so no path device faces a whole rail in any
       state. The plan's gate at vdd was tried and failed the
       last case (see the design failure notes).
     - row gate_stress at every corner (bench overstress: both edges of en
       from the settled state, the settled cases with the reference off, en
       20 us before iref); row bias_wake_us on the drawn md_bias
   * - R17
     - With the inputs at vss the pair is cut off, da sits a subthreshold
       drop below vdd and xm1a sees about 3.4 V from gate to drain in either
       mode. The plan had asked for the stress cases with the inputs at vss,
       outside the port range.
     - serious
     - The inputs stay inside their common-mode range in both modes (the
       source parks at VDD/2), and the stress cases use the edges of that
       range.
     - row gate_stress at the input range edges; port tables of the README
       and the datasheet
   * - R18
     - Every bench sank iref from an ideal source. With a switch in the path
       the pin has no DC path while vdd ramps, so the start-up operating
       point fails.
     - serious
     - Every bench in which vdd or en is below its full level (start-up,
       power-down, wake, gate stress) feeds iref from a kit PMOS copy, on the
       ramping supply in the start-up bench.
     - rows startup, startup_cm and startup_idd at every corner; benches
       powerdown, wake and overstress
   * - R19
     - The CMFB's locked row measured its lag at 40 MHz against a budget that
       put the common-mode crossover at 28 MHz. The crossover is 41 to
       44 MHz, so a cell at its limit at 40 MHz could lag 32 to 36 degrees at
       the crossover. The probe measured 4.1 to 4.2 degrees for the injection
       path at 40 MHz, and 19.0 to 23.1 degrees for the CMFB at 50 MHz.
     - serious
     - The budget uses the measured crossover, and the locked row measures the
       lag at 50 MHz, above the highest crossover, at most 30 degrees.
     - row cmfb_lag_50meg on the drawn md_cmfb at every corner; row cm_pm at
       every corner
   * - R20
     - The four command benches (cm_loop, reg_loop, overstress, model) take the
       cells from the sign-off netlist and append the schematic top cell. With
       the top drawn and its wire loads gone they would simulate the cells with
       no wiring between them and pass. Switched naively to the flat macro,
       ngspice keeps the first of two subcircuits of one name, so the benches'
       own edited top would be ignored.
     - blocking
     - The command benches take the flat macro, find their loop breaks and
       device lists by the extracted net names, and fail on a missing net.
     - rows cm_pm, reg_pm_n, reg_pm_p, gate_stress, model_gm, model_gm_fit
       on the extracted macro (signoff/mallard_drive.toml lists the drawn
       top); each bench's log names the nets that it broke; tests/test_flatten.py
       flattens a two-level netlist
   * - R21
     - Lengthening the CMFB's 0.45 um NMOS to the rated 0.6 um at constant W/L
       raises the schematic's lag at 50 MHz at ss_cold from 29.1 to 32.1
       degrees (series devices alone), over the locked 30 degrees.
     - serious
     - md_cmfb's devices keep their widths when lengthened. The lag at
       ss_cold is now 27.4 degrees on the schematic and 25.7 degrees
       extracted.
     - row cmfb_lag_50meg on the drawn md_cmfb at every corner; row cm_pm at
       every corner
   * - R22
     - Drawn as mirror images, the copy lines would meet at one point on the
       axis on one metal, and md_cmfb's output pins differ in height and
       inner wiring (60.3 fF against 53.4 fF), so a 1 % match of each pair
       cannot be met by the top level alone.
     - minor
     - A balanced crossing for the copy lines, a vcmc trunk to the axis, and
       each pair's extracted capacitance printed with its difference.
     - the README's pair table, read from the extraction of
       ``signoff run signoff/mallard_drive_macro.toml``; LVS of the macro
       and its planted fault copy_lines_uncrossed
   * - R23
     - Without the wire loads in the top cell's netlist, the schematic runs
       (``make schematic``, ``make crossings``) would have no wire loads, and
       dropping the 40 fF vcmc estimate alone flatters cm_pm by about 1.4
       degrees.
     - minor
     - The estimates move to a file that only the schematic runs include.
     - ``make schematic`` and ``make crossings``, which add
       spice/wire_loads.inc to the top cell
   * - R24
     - dm_dc stood at 9.36 uA against 10 uA. Each new extraction renumbers
       the devices and draws new samples, and with sigma 2.6 to 2.8 uA a
       fresh draw misses the row in 4 to 14 % of draws.
     - minor
     - ``make dm-shares`` splits the spread by device group. The output
       mirrors' units are longer (PMOS 3.3 um, NMOS 4.8 um). Larger tails,
       the largest part, raised the powered-down output leakage over its row
       and were not kept (see the design failure notes).
     - row dm_dc (bench cm_error, 30 samples); ``make dm-shares``
   * - R25
     - A plain shifter whose outputs swing from vss to vdd puts 3.6 V on the
       gates of its latch, its output inverters and its input device at ff_hot,
       and with vddd at 0 V both latch nodes sit at 3.56 V. md_sine's enable
       switch driven from en would be the same.
     - blocking
     - s and sb swing from vss to the rail vsh (2.4 V to 3.2 V over the supply),
       md_sine's enable takes a divided en, and md_guard divides en too.
     - row shift_gate_stress (both shifters and the guard, vddd present and
       absent, both modes and both edges of en, every corner); row
       source_gate_stress (bench chain_stress: md_sine, the shifters and the
       guard in the whole source, the same cases and en rising before the
       reference, at ff_hot)
   * - R26
     - With vddd at 0 V the shifters' latches hold whatever they held, so
       losing vddd at full scale leaves about 200 uA DC in the tissue, and an
       operating point hides it by settling on the symmetric solution.
     - serious
     - The bench drops vddd at full scale in a transient with run high. Two
       shifter variants park high and low, each with a force input from the
       guard that works with vddd at 0 V.
     - row sine_vddd_off_dc (bench chain_vddd_off)
   * - R27
     - A stopped clock holds a step: 30 of the 32 legal states hold more than
       10 uA if clk is lost while run is high, and a random state at vddd's
       rise can hold up to 200 uA.
     - serious
     - md_guard times the edges of tick, the parity of ph, and forces every
       shifter to its park level after 60 us to 150 us or while en is low.
     - rows sine_clock_stop_dc (bench chain_clock_stop), sine_slow_clock
       (bench chain_slow), guard_timeout, guard_slow_clock, guard_fast_clock,
       guard_release and guard_enable
   * - R28
     - en did not stop the shifters, which toggled at about 2 uA at 100 kHz
       in power-down against the 0.6 uA that the driver leaves of 1.0 uA.
     - serious
     - en low forces park through md_guard and stops vsh.
     - row sine_pd_idd (bench chain_pd, run high and the phases stepping
       while en falls); row guard_pd_idd
   * - R29
     - The fixed image filter works only near 1 MHz. At 100 kHz the 31st and
       33rd harmonics stand near -31 dBc, and an ADC sampling at 32 f would
       alias them onto the fundamental.
     - moderate
     - Kept, because a filter for every band needs about 260 pF for 100 kHz
       alone. The README states the images and what the system needs.
     - row sine_image_1meg; the images at 100 kHz printed by bench chain
   * - R30
     - Uncascoded bias copies run 3.6 % to 5.7 % high at ff_hot, so the
       divider takes 4.2 uA and vcm rises 42 mV, and with mismatch the
       source's common mode leaves the driver's input range.
     - moderate
     - The copy and the sink are cascoded from vcm, so both see the cells'
       drain voltage.
     - rows sine_source_cm (bench chain, every corner) and
       sine_source_cm_mismatch (bench dac_mm, 30 samples)
   * - R31
     - The 544-unit weight set left quantization at -71.0 dBc, which with the
       driver put the stretch row out of reach.
     - minor
     - The 710-unit set 7 20 33 44 54 61 67 69 (mirrored), -75.4 dBc from
       quantization, found and checked by model/weights.py.
     - rows sine_thd_100k_stretch and sine_thd_mismatch;
       tests/test_weights.py
   * - R32
     - No bench fitted the CI time. With the counter at transistor level a
       clock edge cost about 10 s, a sine period about 11 minutes, and the
       power-down bench with a running clock about 18 hours.
     - blocking
     - Each cell is one device a part with as many fingers as units, the chain
       benches run one period to settle and one to measure, dac_mm reads one
       operating point a sample, chain_pd holds the phases after a few steps,
       and each bench was timed at one corner first.
     - CI's time with the sine source's configuration beside the driver's,
       44.6 minutes in the clean-clone run of 90f1321 and still over its
       budget (doc/failures.rst; signoff/pending, ci_time); the counter at
       transistor level runs in the 100 kHz chain outside CI (``make
       chain-logic``) and is open in CI's chain benches (signoff/pending,
       sine_logic_in_chain)
   * - R33
     - A shifter whose second leg comes through one extra inverter takes
       4.9 ns longer towards dacp than towards dacn at ss_cold, an H2 of
       -43.8 dBc at 1 MHz.
     - serious
     - Both legs are driven through matched paths, one inverter against a
       two-stage buffer of equal delay, and every cell's buffer sees the
       same load.
     - rows shift_asymmetry_h, shift_asymmetry_l and shift_spread (bench
       shift, every corner); rows sine_thd_1meg and sine_thd_100k
   * - R34
     - The budget summed the third harmonics of the weights and of the driver
       in power, but both are compressive and add in amplitude.
     - moderate
     - The budget adds them in amplitude.
     - rows sine_thd_100k and sine_thd_100k_stretch

