Design failures
===============

Each note gives what failed, its cause and its fix. Figures name the run that
gave them and come from the schematic unless a note says otherwise.

Differential DC current over mismatch
-------------------------------------

In the ``make test`` run of 2026-12-22, row dm_dc (bench dm_error, 30 fixed-seed
samples at tt, schematic) gave a mean
of -2.30 uA and a sigma of 4.47 uA, so |mean| + 3 sigma is 15.7 uA against the
project's 10 uA. The samples range from -10.8 uA to +7.3 uA, and the
transconductance stays between 0.990 mS and 1.001 mS.

Cause. Each of the same 30 samples was split into its parts by one operating-point
run, outside CI, of a scratch copy of the schematic with 0 V sense sources in each
branch. The largest part is the current difference of the two input branches
(0.82 uA sigma on 100 uA), which the mirrors multiply by 4.75 into 3.9 uA at the
output. The split tails and the pair's threshold mismatch share it about equally.
The PMOS copy ratios add 2.25 uA, the PMOS output ratios 1.56 uA, the NMOS ratios
1.06 uA and the injection devices 0.34 uA. Even with a zero mean the row would
miss on spread alone.

Fix. The kit draws a mismatch of W and L of 3 nm (one sigma) for a whole
device besides its threshold and mobility terms, so every short mirror or pair
device carries a ratio error that no area removes. Three attempts were made,
each one run of ``signoff sim signoff/mallard_drive.toml dm_error --corner tt``
(30 samples, schematic) on 2026-12-22.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Sigma
     - Row figure
   * - 1
     - Split tails 160u/4u (four times the area at the same W/L)
     - 4.31 uA
     - 15.3 uA, missed
   * - 2
     - Also the input pair 320u/1u, so dl is 0.3 % of L
     - 3.60 uA
     - 12.5 uA, missed
   * - 3
     - Also the PMOS mirror and copy units 6.4u/2.2u
     - 2.16 uA
     - 7.50 uA, met

Operating-point runs of the whole driver (schematic) at tt, ss_cold and ff_hot, made
outside CI on 2026-12-22, then showed
that the 4 um tails of attempt 1 carried 104 to 110 uA instead of 100 uA, because
their length differs from that of the 2 um reference diode in md_bias. Each tail
is now two 2 um devices of 160u in series, which carry 99.1 to 100.8 uA at the
three corners with the same area. The row then reads 6.43 uA (sigma 1.91 uA) in
the same kind of run. With the narrower mirror fingers that came later, the
``make schematic`` run of 2026-12-22 gives 7.49 uA on the schematic, and the
``signoff sim`` run of every bench on the extracted mirrors gives 8.32 uA.

After attempt 3 the degeneration was shortened from 27.5 um to 26.5 um a
resistor, to bring the transconductance back to 1.0 mS (it had fallen to
0.97 mS with the longer pair), which left the row at 7.50 uA. The output
current at tt went from 388 uA back to 400 uA (398 uA with the stacked tails). The port table still tells the
user that the load must conduct DC, since the remaining current charges a
DC-blocking capacitor all the same.

Copy cascode on the regulated gate
----------------------------------

In the first cut the PMOS copy cascode xm5c shared gate g5 with the output
cascode, so the output voltage moved the copy current and the differential Zout
at 1 kHz was only 34 MOhm (make test run of the first cut, schematic). xm5c now
takes its gate from vc2 of the balancing stack, sized at xm2bb's density, which
gave 166.8 MOhm at tt in ``signoff sim signoff/mallard_drive.toml zout --corner
tt`` on the schematic.

Regulation loop bench on the extracted mirrors
----------------------------------------------

The first ``signoff sim signoff/mallard_drive.toml reg_loop --corner ss_cold``
on the drawn mirrors failed with "md_mirror_n has 2 MOS devices with gate x and
drain g5". The extraction lists every finger as its own device, and some with
source and drain swapped. The bench now moves the gate of every device that has
gate x and g5 on either side onto the injection node, and fails when it finds
none or finds them on more than one piece of net x.

Mirror benches with the 1 GH output inductor
--------------------------------------------

With the output held at mid-supply through 1 GH, the mirror benches' DC
transient stopped at its first step with "timestep too small". The decks now use
1 mH for the transient, which is equally a short at DC, and switch back to 1 GH
for the AC run.

Gate stress run on the extracted mirrors
----------------------------------------

The open-load transient of bench overstress stopped at ss_cold with a 50 ns step
limit once the mirrors were extracted. The step limit is now 20 ns, and the run
takes about two minutes a corner. In the ``signoff sim`` runs of that bench on
2026-12-22, with the mirrors extracted, the worst device was the PMOS output
cascode (2.63 V at tt and
ss_cold, 2.91 V at the ss, 3.6 V, -40 C crossing), not a device at ff_hot, so the row gate_stress now runs at every
corner.

Mirror layouts
--------------

PMOS units drawn 0.42 um apart left 0.06 um gaps in their pSD, which broke
pSD.b, so the script draws its own pSD over the array and over each device
group. After the copy cascode was redrawn with 10 um fingers, the vc2 line
crossed gate straps of its own net and the via filler placed overlapping vias
(V1.a, V2.a), and the two NWell boxes ended 0.22 um apart at the right edge,
a notch that broke NBL.b. The vc2 line now runs above the output cascode, and
both NWell boxes share one right edge. Each fix was checked with
``signoff run signoff/md_mirror_p.toml --only drc,lvs,pex``.

Input pair, CMFB and bias layouts
---------------------------------

Each failure below was found by ``signoff run signoff/CELL.toml --only
drc,lvs,pex`` or ``signoff extract`` on the cell's script, and each fix was
checked the same way before the whole configuration signed off.

- md_input. The degeneration segments first stood 2.6 um apart, but the rppd
  PCell draws its SalBlock 0.2 um and its pSD and EXTBlock 0.18 um beyond the
  body, so the blocks came within 0.2 um of each other (Sal.b, EXTB.b, EXTB.c,
  pSD.b). A 2.85 um pitch leaves 0.45 um between blocks.
- md_bias. The well of each 0.5 um tap-stack diode ended 0.62 um from the device
  only, too close to the 1 um tie beside it (NW.e1). Each well now encloses its
  tie, and the diodes stand 4.1 um apart for the buried-layer spacings (NBL.c,
  NBL.d). The array gate bar, copied from the mirror, ended 0.11 um from the
  diode riser of the last reference unit (M1.b), and now runs into it. Vias that
  were snapped edge by edge came out 0.20 um wide at one spot (V3.a, V4.a), so
  the via stack snaps one corner and adds the size. The 0.42 um gap between the
  PMOS diode and its dummies left pSD notches (pSD.b), closed by one pSD box.
- md_cmfb. A tail's drain riser overlapped the quad's rp riser on Metal3 by
  0.02 um, so LVS saw rp and rn joined and the two pairs as parallel devices.
  The first move then missed the tail's drain strap and left it open. Two
  same-net Metal1 shapes of different extent under one Metal2 pad made the via
  filler write two offset vias that merged into one oblong via (V1.a, V1.b,
  V2.a), so no redundant pads are drawn. The string's substrate ties overlapped
  the bottom tie row (Cnt.b, CntB, M1.c1) and now stand apart with a pSD bridge.
  The load row's 1.6 um pitch left pSD gaps (pSD.b), closed by one pSD box. The
  long keeper strips, one trim column and xm18c were more than 20 um from a
  well tie (LU.a), so ties were added along the strips and beside xm18c. Joining
  the trim well to the head switch's well notched the buried layer (NBL.b) and
  was undone. Compacting the keepers from ten rows to eight first ran the outp
  link over the vss line and the vdd feed over a vss pad, both found by LVS and
  moved.

Driver runs with every cell extracted
-------------------------------------

The first ``signoff run signoff/mallard_drive.toml`` with all five cells
extracted (2026-12-23, started 07:02 UTC, on the working tree of commit ff33b30
with the three new layout keys) took 35 min and failed in three ways.

- Bench powerdown stopped with a too-small step at tt and ff_hot, in its third
  transient, with the outputs held at VDD - 0.9 V, about 1 us after en falls,
  naming trim2 or trim1. A saved run showed the open string swinging down from
  vdd at about 1 V/us there, and the extracted trim lines couple to the select
  nodes through about 1 fF. An ideal source on trim2 moved the trouble to trim1,
  a 20 fF load on each trim line and gmin of 1e-13 changed nothing, and a
  truncation-error bound of 1 (``.option trtol=1``, default 7) ran it through.
  The bench now sets that bound, and ran at all three corners in 75 s.
- Bench reg_loop at ss_cold into 5 kOhm found its operating point only by the
  transient fallback, which the bench refuses. With 1000 iterations in place of
  the default 100 (``.option itl1=1000``), dynamic gmin stepping converges, and
  the phase margin is the same to 1e-4 deg.
- The three planted faults of the driver patched the schematics of md_cmfb,
  md_input and md_bias. Once those cells were simulated from their layouts, no
  row could see them, and the faults check failed. Each fault now patches the
  cell's layout script (the trim tree's two levels exchanged, the degeneration
  drawn at half length, the enable switch bridged by its own strap), with
  ``build = "make layout"``, and each was seen to fail its row at tt in a
  patched copy (trim_step 199 %, 687 uA pp, pd_idd 1745 uA).

The run spent 23 min on the rows and 12 min on the faults. The model bench, last
in the configuration, ran its seven ngspice runs one after another for 9 min a
corner, so it set the end of both phases. It now runs its DC, power-down, wake
and transient runs side by side after the AC run (3 min 20 s a corner, the same
figures at tt), and the longest benches come first in the configuration. The
mismatch benches take their DC level from a transient at 100 ns in place of
10 ns, which gave the same current to seven digits on one sample.

Layout builds side by side
--------------------------

The first clean-clone CI run with every cell drawn (commit 420ca42, 2026-12-23)
signed off the five cell configurations but failed the driver's faults check
(24 min in all), because the builds of two planted faults stopped in KLayout. The
kit's PCell library writes each PCell module to a fixed name in the temporary
folder, loads it and deletes it whenever KLayout starts, and the fault copies
ran ``make layout`` at the same time as each other and as the cell
configurations, so one run deleted a file that another was loading. Every
KLayout run of ``make layout``, and every ``signoff run`` of ``make signoff``,
now has a temporary folder of its own. Four copies of the project then ran
``make -B layout`` at once without an error.

The next clean-clone CI run (commit d6f1f84) signed off all six configurations
in 29 min 38 s, with 18 min for the driver's rows and 7 min for its three faults,
while the five cell configurations ran beside it. The run of commit e6382d0,
whose cells drew the same layouts, took 30 min 18 s, over the 30 minutes that CI
aims at. .ci/run now builds the venv and the cells once and runs ``make demo``
beside ``make test``, printing the demo's log at the end, and the demo runs its
two benches in one call.
The clean-clone CI run of that change (commit 206b4ac) signed off all six
configurations in 24 min 20 s.

Rated lengths and the differential DC current
---------------------------------------------

The process specification rates HV NMOS for 3.3 V on the gate only from 0.6 um
and HV PMOS only from 0.5 um, and 21 devices of the mirrors and the CMFB were
shorter. Lengthening them was combined with a cut in the spread of row dm_dc,
which read 9.4 uA extracted (sigma 2.81 uA) against its 10 uA. The first
``make dm-shares`` run (schematic, 60 fixed-seed samples a group at tt, on the
cells of commit 503782f) gave a sigma of 2.49 uA for the whole driver and split
it as follows: the split tails 1.75 uA (44 % of the variance), the PMOS 1:5 ratio
1.34 uA (26 %), the NMOS 1:5 ratio 1.11 uA (17 %), the PMOS copy 0.75 uA (8 %),
the pair 0.46 uA and the injection devices 0.39 uA. The degeneration, the CMFB,
the bias and the cascodes add nothing that 60 samples resolve.

Attempt 1 stacked three 240u x 2u tail devices in place of two 160u x 2u,
lengthened the PMOS mirror units from 2.2 um to 4.4 um and the NMOS units from
3.2 um to 4.8 um, and brought the cascodes to their rated lengths at their
widths. The sigma fell to 1.71 uA, but row gm_flat at ff_hot rose from 0.21 % to
1.77 %, against its 2 %. Variants run with ``signoff sim signoff/mallard_drive.toml
gm_flat --schematic --corner ff_hot`` put the cause in the PMOS units, whose
doubled gate area and lower gm moved the pole at the mirror input: 0.30 % with
the PMOS units at 2.2 um and the NMOS ones at 4.8 um, 1.68 % with 4.4 um and
3.2 um.

Attempt 2 drew the PMOS units at 3.3 um. The whole driver's sigma was 1.91 uA in
the same kind of run, and gm_flat was 0.74 % at ff_hot on the schematic. The
first ``signoff run signoff/mallard_drive.toml`` of it (started 15:45 UTC) met
every row but pd_leak, which read 13.7 nA at ff_hot with every cell extracted,
against its 10 nA (8.04 nA before). Schematic runs of the powerdown bench at
ff_hot, each with one cell changed from the old netlists, put the rise on the
three-device tails alone: 12.9 nA with the new md_input, 8.7 nA and 9.2 nA with
the new NMOS and PMOS mirrors, 8.6 nA with the new md_cmfb and with none. The
larger tail stack leaks more at 85 C below the pair, whose drains are the PMOS
mirror inputs, and the mirrors pass that on to the outputs. The same run's
planted fault half_degeneration was not seen, because the model bench's AC run
at ss_cold reached its operating point only by the transient fallback and the
bench refused it; the AC run now notes the fallback as the bench's other runs
do.

Attempt 3, kept, returns the tails to two 160u x 2u devices and keeps the
longer mirror units. Row dm_dc reads 6.55 uA with every cell extracted (mean
+0.29 uA, sigma 2.09 uA, ``signoff sim signoff/mallard_drive.toml dm_error
--corner tt --samples 30``), and the powerdown bench gives 8.82 nA at ff_hot
extracted and 9.26 nA on the schematic. The tails stay the largest part of the
spread (see the datasheet).

Redrawing the longer devices gave these failures, each found by the cell's own
``signoff run`` and mended in its script.

- md_cmfb. The sense drop was a Metal1 line at a fixed offset from the sense
  diode, and with the longer fingers of xmsc it landed on a source stripe, which
  LVS found as sense shorted to sensed. It now starts from a drain stripe of
  xmsc. Drawn 0.45 um wide, that drop got a Via1 of its own that overlapped one
  of the gate bar's (V1.a), so it is now a narrow Metal1 line.
- md_mirror_p. Two vdd trunks were added over the longer array, so that its
  right end is not fed through Metal2 alone. The first one's pad overlapped the
  vdd feed on the tie above the array, and the two Metal2 shapes over one Metal1
  gave overlapping vias (V1.a, V2.b). The trunk moved 1 um left.
- md_input, attempt 2. The driver's fault half_degeneration stopped applying,
  because its context held the old tail finger count. Its context line was
  refreshed, and returned with the script when the tails went back.

Every configuration failed its lock check once, because the lock had gained the
macro's limits file, which the project had not copied. The rsync line of the
lock copy brought it in. The macro's configuration,
signoff/mallard_drive_macro.toml, now includes it.

Sign-off of the drawn macro
---------------------------

The first configuration of the driver on the drawn macro kept the five cells
listed on the four command benches beside the top. signoff then judged those
benches on the cells' schematics and said so ("met on the schematic"), because
the cells' own layouts are no longer listed once the top is drawn. The command
benches now name the macro cell alone, whose extraction holds every cell and
every wire, and their logs name the nets that they broke.

On the first whole run on the macro (``signoff run signoff/mallard_drive.toml``
on commit 327a509, ended 03:01 UTC), two things failed:

- The planted fault swapped_trim_bits went uncaught. It exchanges the trim0 and
  trim1 labels of md_cmfb's two trim levels while the straps stay in place, and
  the top wires each trim line to the strap's place, so the macro was unchanged.
  That slip now stands in md_cmfb's own configuration, where LVS finds the two
  ports exchanged, and the driver's trim fault lands the top's trim0 and trim1
  lines on each other's strap (trim_lines_swapped), a slip that the macro does
  carry.
- The gate stress bench stopped at ff_hot in the case with the outputs held high:
  ngspice reported the time step too small at node inp 1.3 us after en falls.
  The same deck ran through with a 50 ns step limit, with trapezoidal
  integration, with looser absolute tolerances, and with trtol=1. The bench's
  decks now set trtol=1, which only tightens the truncation error control, and
  the ff_hot run gives 3.151 V, as before.

Model timing against the transistors
------------------------------------

The model's update first held the input at its value at the end of each step.
The output node's time constant (under 1 ns at 1 kOhm) is far below the step of
10 ns that the model bench uses at 100 kHz, so the output followed the input
with a lead of half a step, 0.18 degrees at 100 kHz. The make sweeps run of
2026-12-22 (ended 22:14 UTC) showed it as half the expected phase lag at 1 MHz.
Averaging the input over the step, the second attempt, turned this into a lag of
half a step (-0.18 degrees in the model bench's own Icarus run at tt, in a run of
``signoff sim signoff/mallard_drive.toml model -j 3`` that ended before 22:24 UTC).
The update now ramps the output's final value linearly across the step, which is
the exact solution for a linear input, and a separate Icarus run at tt with 5 kOhm
gave the R || C lag of the parameters to within 0.0001 degrees at 100 kHz and
1 MHz.

With the timing exact, model_gm read 0.65 % to 0.84 % over the three corners
(``signoff sim signoff/mallard_drive.toml model -j 3``, started 22:24 UTC), all of it
phase: the transistors' short-circuit transconductance lags by 0.42 degrees at
100 kHz and 4.2 degrees at 1 MHz, a delay of about 12 ns through the input pair
and the mirrors. The model now carries that delay as delay_s, fitted from the
phase of the AC run at 1 MHz, and model_gm reads 0.02 % to 0.21 % (the same
command, ended 22:30 UTC).

Compliance with a fixed common mode
-----------------------------------

The first model clipped the differential voltage at twice the narrower side of
vcm_v, assuming that the common-mode loop holds the outputs centred up to the
limit. The compliance sweeps of the model bench at tt show otherwise: at the 1 %
point the outputs sat at 2.507 V and 0.595 V, whose centre is 1.551 V against
1.649 V at zero input. The first model therefore clipped at 1.72 V differential,
against 1.91 V on the transistors. The model now lets the common mode give way
once one output reaches its limit, so it clips with one output at each limit, as
the transistors do.

Path device of the reference with its gate at vdd
-------------------------------------------------

The power-down plan put an NMOS with its gate tied to vdd above the enable
switch in the iref path, so that the switch's drain stops a threshold below vdd
when the pin floats up with the reference on. With en high and the reference
off, nothing feeds the reference diode, vbn stays near vss and the switch pulls
the path device's source down with it. A scratch copy of md_bias with that gate
at vdd, run at ff_hot outside CI (schematic, en raised 20 us before iref from the
settled power-down state), gave 3.54 V between the path device's gate and source,
with vbn at 66 mV 18 us after en rose. A keeper of a few nanoamperes on the pin
side cannot help, because at a few nanoamperes it charges the gates on vbn far
too slowly.

Fix. The path device's gate sits on a tap at 0.75 VDD of a stack of four PMOS
diodes (2.7 V at 3.6 V), and the switch's gate on a divider at 0.8 of en. No
device in the path then faces a whole rail in any state, and no keeper is
needed on the pin side. With the divider holding the switch's gate, the slew
of the switch's gate through rhigh and cmim that the plan used for the rising
edge is not needed either, and it is left out. Row gate_stress covers the case
(bench overstress, case "en 20 us before iref").

Trim string on the falling edge of en
-------------------------------------

With the string keeper drawn from eight PMOS diodes of 0.5u x 5u, the first
scratch run of the edges of en at ff_hot (schematic, outputs held at VDD - 0.9 V)
took tap7 of the string to 3.485 V 3 us after en fell, and trim switch xm306,
whose gate sits at vss on code 4, saw it all. vbn falls within a microsecond,
so the foot switch stops first, while vbp and the head switch lag and pull the
open string up.

Fix. The keeper diodes are 4u x 1u, so the stack takes the head switch's
current within 1 V of mid-supply. The same run then gave 2.84 V at most.

Output leakage in power-down
----------------------------

With both output keepers built as symmetric stacks of eight PMOS diodes of
0.5u x 40u, row pd_leak read 10.3 nA at ff_hot in a scratch run of bench
powerdown (schematic), with both outputs held at VDD - 0.9 V. Without keepers
the stopped NMOS mirrors alone draw 5.75 nA at that level and 1.8 nA at 0.9 V,
so the lower half of the keeper added about 4.5 nA where the mirrors already
leak.

Fix. The lower four diodes are 160 um long, four times the upper ones. The row
then read 6.9 nA at ff_hot (2.7 nA out of each output at 0.9 V), and the outputs,
joined by the 1 kOhm load, settle at 1.34 V at ff_hot 10 ms after en falls.

Operating point with the reference from a PMOS copy
---------------------------------------------------

The first ss_cold run of bench powerdown (schematic) stopped at its operating
point: gmin and source stepping failed, and the transient operating point left
the pin at 0.51 V and vbn at 33 mV, where the path stops. With an ideal source
the pin cannot sit there, but a PMOS copy lets it.

Fix. bench/reference.inc, which every bench with the PMOS reference includes,
starts the search with the pin at 1 V (.nodeset).

Operating points at ss_cold with the diode stacks
-------------------------------------------------

Once the keepers and clamps were in, the operating point of bench cm_loop at
ss_cold (schematic, en high) failed gmin and source stepping and only the
transient operating point of ngspice found it, which the loop benches refuse.
Replacing the cells one at a time by their earlier versions in a scratch copy
showed two causes, the output keepers and the cascode-gate clamps of the mirrors.
The inner nodes of these stacks carry currents that underflow at -40 C, so the
matrix is singular. Accepting pivots down to 1e-20 alone did not help at ss_cold.

Fix. The driver's configuration sets rshunt=1e15 (1 fS from every node to vss,
under 4 fA a node) together with pivtol=1e-20 and pivrel=1e-5. cm_loop at
ss_cold then converges by gmin stepping. The gate stress bench still reports
the operating point's method in each case and fails if none converges.

Open outputs clipped when en falls
----------------------------------

With the outputs open and the inputs at an edge of their range (+300 mV), both
outputs clip, and when en falls the stopping mirrors hold them at the rails for
about a millisecond while the cascode gates of the other type move to the
opposite rail. The first run of bench overstress at ff_hot with the edge cases
(schematic) gave 3.40 V from gate to drain of the PMOS output cascode. Four
attempts followed, each in a scratch run of that case at ff_hot over 1 ms
(schematic):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - Four diodes from each mirror's cascode gate g5 to the far rail
     - cascodes 3.18 V (PMOS) and 3.13 V (NMOS), but the CMFB sense device
       with its gate on the clipped output saw 3.37 V, because the stopped
       sense diode lets sense rise to vdd
   * - 2
     - A stack of NMOS diodes from sense to vss
     - the stack carried current through the sense diode, the copy into vcmc
       turned the injection on, and the settled outputs fell to 1 mV
   * - 3
     - In place of 2, an NMOS series device with its gate at vdd on each pair
       drain of the CMFB (sense and reference side), and a decoupling cmim of
       1.0 pF from the high tap vt of md_bias to vdd, after the pin's step
       through xmt's gate had lifted vt to 4.5 V and the switch saw 3.41 V
     - gate_stress met, but pd_idd 1.40 uA at ff_hot (bench powerdown), of
       which the PMOS mirrors' clamps to vss took 1.05 uA
   * - 4
     - The PMOS mirrors' clamp ends on the output, three diodes
     - pd_idd 0.27 uA, but pd_leak 124 nA, because g5 rests near vdd in
       power-down and an output held at 0.9 V opens the clamp

Fix. The PMOS mirrors' clamp is four NMOS diodes from g5 to the output, the
NMOS mirrors keep four PMOS diodes from vdd to g5, the CMFB has its series
devices and md_bias its decoupling. At ff_hot (``signoff sim
signoff/mallard_drive.toml overstress powerdown --corner ff_hot --schematic``,
2026-12-23) gate_stress is 3.213 V, set by the NMOS output cascode in this case,
pd_idd 0.340 uA and pd_leak 8.68 nA. The CM loop's phase margin at ff_hot with 1 pF went from 65.5 to 58.8 degrees
with the mirrors extracted (clean-clone CI run of commit 419ce0b, 2026-12-23).

Gate stress run time and the model bench in CI
----------------------------------------------

The first clean-clone CI run with the power-down benches (commit 419ce0b,
2026-12-23) took 25 minutes for the driver's rows alone, 17 of them in bench
overstress, whose seventeen cases each loaded the models, and whose transients
kept their step to the 20 ns output interval, so the millisecond after en falls
took 52,000 steps. The model bench failed at tt and ss_cold, because three of
its runs (the compliance sweeps near the rails, the powered-down output sweep
and the enabled transient at ss_cold) found an operating point only by ngspice's
transient fallback, which the bench refused.

Fix. The twelve settled cases share one deck and one model load, each set by
altering the sources, and the edge transients may grow their step to 1 us
(100 ns for the shorter ones) once the edges are past. ngspice's notes go to a
file of their own, because they interleaved with the printed figures in one
file. The compliance sweeps stop at 0.75 VDD, past the 1 % drop at every corner.
The powered-down output resistance comes from an AC run about the settled
state, since the DC fit over +-1 V read a negative conductance at tt (-1.9 nS)
in a run of the model bench on the extracted mirrors. The model bench accepts the
transient fallback and says so for each run, as sign-off notes it for a deck.

The next clean-clone CI run (commit 7b57f7b) signed off every configuration in
30 min 43 s, over the 30 minutes that CI aims at, with 18 minutes for the
driver's rows and 8.5 minutes for its three planted faults. The gate stress
bench now runs its six decks three at a time, one ngspice thread each.

Load series device of the PMOS mirror at the crossings
------------------------------------------------------

``make crossings`` on commit bc10573 (schematic, 2026-12-23) missed gate_stress
at ss_3v6_cold with 3.537 V. The series device xm6lc of each PMOS mirror had its
gate at vdd so that the stopped 10 uA load's drain stopped a threshold below vdd
in power-down. While the enabled outputs clip into an open load, the regulation
amplifier pulls g5, and with it the series device's source g6, to vss, and at
3.6 V on the slow process the gate faced nearly the whole supply.

Fix. xm6lc takes its gate from the mirror input ``in``, which rises to vdd in
power-down, so the stopped load keeps its protection, and sits a source-gate
voltage below vdd in operation. The NMOS mirror's xm6lc takes its gate from its
own input towards vss. ``make crossings`` on commit a0eac3b (schematic,
2026-12-24) meets every row: the clip case reads 2.909 V at ss_3v6_cold, and
the largest stress there, 3.291 V, is the trim switch xm306 of md_cmfb on an
edge of en.

Driver benches over the CI time
-------------------------------

The clean-clone CI run of commit 503782f (2026-12-23) took 28.5 minutes; with the
cells at their rated lengths the gate stress bench timed out at 30 minutes under
load, and the THD benches took 11 to 13 minutes a run. Two costs set the time.
Every analysis of the extracted driver starts with an operating point that
Newton iteration alone does not find, so ngspice spends about 15 s in gmin
stepping before the first point; and every control-language command costs about
17 ms and grows with the vectors held, so the gate stress bench's three measures
per device and run (about 47,000 in its settled deck) took most of its time.

Fix. The gate stress bench writes each run's vectors to a raw file and reads the
largest gate voltages, swings and resistor densities with numpy. The transients
keep the step that their figures need and no less (20 ns at 100 kHz, 100 ns over
two periods at 5 and 10 kHz), the loop benches take 20 points a decade, the
differential DC bench takes its signed transconductance from a 10 mV step in the
same transient as its DC current, and the power-down bench ends 1 ms after en
falls (the mode curves run it on to 10 ms). At tt the figures agree with the old
decks within 0.01 dB, 0.02 deg and 0.01 uA, and the gate stress bench gives the
same 3.161 V and 5.147 % in 3.8 minutes instead of over 30.
The clean-clone CI run of commit 76dea6b (2026-12-24, 00:45 to 01:04 UTC) signed
off all six configurations in 19 minutes, 18 of them for the driver's rows and
faults, on cores shared with other runs.

The drawn macro made each driver run slower, because every bench now simulates
its flat extraction, 4032 elements on 483 nets with 2733 wiring capacitors. The
clean-clone CI run of commit 7836ce8 (2026-12-24, 03:45 to 04:26 UTC) signed off
all seven configurations in 40 minutes 31 seconds and 145 CPU-minutes (user
time of every process that it started). It ran on 8 cores shared with three
design runs and the noise and mode curve runs, at a load of 15 to 28, so its
wall time is not that of an idle machine. The driver's rows took 2236 s of it.

With the sine source's configuration beside the driver's, the clean-clone CI
run of commit cc92611 (2026-12-24, 05:38 to 06:14 UTC, nothing else running)
was green in 35 minutes 53 seconds and 263 CPU-minutes, over the 30 minutes and
240 CPU-minutes that CI is budgeted. The sine source's rows took 2014 s and the
driver's 1678 s, both on all 8 cores at once. Timed at every corner in the run
of 507768c, the sine source's benches cost 25 CPU-minutes for chain_1meg, 18
for chain, 15 for chain_park, 9 each for chain_clock_stop and chain_vddd_off,
7 for chain_slow, 6 for chain_pd and 6 for the rest. Every chain run spent
about a minute in gmin and source stepping that fail before the transient
operating point succeeds. Skipping them with the transient operating point's
default 100 ns step failed, but with a 10 ns step it finds the same point (the
outputs within 0.07 mV at tt in the vddd-off deck) in 40 s instead of 70 s, so
the chain decks now go straight to it. The 1 MHz chain now limits its step to
2 ns instead of 1 ns, and the park bench starts four steps before the park
state instead of a period before it. The merge of the common-mode and
differential DC current benches of the driver into one run a sample, which
gives the same figures for the same samples, is in the CI run above. The time
is still open (signoff/pending, ci_time) until a clean-clone run shows it
within budget.

Sine source, first cut
----------------------

Level shifters and guard:

- The 7-unit and the 69-unit cells differed in delay by 0.25 ns to 0.30 ns with
  a fixed pre-driver and only the last inverter scaled. Gate loads that top
  every cell's last inverter up to 71 units now make each buffer see the same
  load (row shift_spread, at most 0.2 ns).
- With vddd at 0 V the low latch node floated, and the fall of park_n pulled it
  to -0.69 V, 3.49 V on a PMOS gate at tt. The park_n devices moved below the
  input devices, and NMOS keepers hold the low node.
- With vddd at 0 V the gate of one leg's input device floated and was pulled to
  -0.13 V when park_n rose (3.32 V at ff_hot). A 4 um by 4 um cmim now holds
  each leg's gate.
- A clamp of the legs' sources to vss while parked let the input device pull
  the latch and lost the park level. It was removed.
- The sharp edges of tick_hv pulled the guard's pulse nodes 0.15 V to 0.25 V
  below vss (3.43 V on a reset PMOS at ff_hot). Long devices made it worse, and
  RC filters cost 13.6 uA at a 32 MHz clock. A 100 kOhm rhigh in series with
  each pulse gate holds the stress at 3.268 V for 4.4 uA.
- The first edge detector of the guard, a slow inverter and a cmim, drew 12 uA
  from vsh at a 32 MHz clock. One-shots drained from vbn replaced it.
- The tick shifter's force input must stay at vsh: forced by the guard's own
  park, tick would stop, and the guard could never release.

Weighted current source:

- When en fell the sink stopped within nanoseconds while the cells ran on for
  about 1 us, so vcm rose to 3.3 V to 3.6 V and took about 1 ms to recover.
  The cells' bias is now pulled up from a 0.9 tap of en, the reference is
  pulled down when the cells stop, and 10 pF on vcm takes up the rest.
- The divider's upper switch stayed on in power-down with its gate at 2.5 V. A
  stronger cascoded pull-up now turns it off.
- At ff_hot the operating point found vcm low with the divider and the bias off,
  because a pull-down cascode had its gate on vcm. The gate moved to the
  keeper's 3/4 tap.
- A pull-up on the vsh regulator's node latched the cell at ss_cold with the
  output common mode at 0.78 V. It was removed, and the power-down leak that it
  was meant to stop (1.35 uA at ff_hot) came from a well on vsh, which now sits
  on vdd (0.09 uA).
- With 2 uA of bias the vsh regulator carried only 20 uA, and a 20 uA load
  pulled vsh to 1.5 V to 1.8 V. It now runs on 5 uA and carries about 50 uA.

Logic:

- A search for the lowest THD alone returned a set of 728 units whose 10th to
  29th harmonics reach -66.5 dBc. The search now holds the total at 710 units
  and that band under -71 dBc.
- The synthesised md_phase at transistor level stopped with a time step too
  small at its clock edges under second-order integration, whatever the
  tolerances, pivots, loads or clock shape. First-order integration
  (maxord=1) carries it, at about three times the points.

Chain:

- With the synthesised md_phase in the chain, no operating point was found at
  tt: gmin stepping, source stepping and then the transient operating point
  failed, the last with a time step too small. This held with the driver
  extracted and as a schematic, with first-order integration, with starting
  levels for md_sine, and with trtol=1. A start from a 10 us supply ramp
  without an operating point ran, but took over 17 CPU-minutes for its first
  30 us. The chain benches therefore take their phases
  from stand-ins of md_phase (bench/phase_running.inc, phase_one_period.inc,
  phase_to_full.inc), which step through the counter's sequence with its edges
  and output resistance, and the logic is judged in Icarus and by its own
  transistor-level deck (signoff/pending, sine_logic_in_chain).
- With the driver's flat extraction in the chain, 30 us of a start-up took over
  15 CPU-minutes. The sine source's configuration runs the driver's schematic,
  and the driver's own configuration judges it extracted.
- The clock-stop and 1 MHz chains stopped with a time step too small when the
  phases stepped or the guard parked. Their decks hold the truncation error
  tighter (trtol=1), as the driver's gate stress and power-down decks do.

Chain model:

- The DC operating point of md_sine at the park state, from which bench
  model_sine reads each cell's current, was not found by gmin or source
  stepping. The bench takes it from the transient operating point, as the
  chain decks do.
- The short transistor chain that model_sine compares with the model took
  about as long with a larger step limit; letting it settle for four steps
  instead of a whole period before the measured period halved its time.
  A relative tolerance of 1e-3 to shorten it further stopped it with a time
  step too small, and it runs at the configuration's 1e-4.
- bench/model.py ran the driver's whole model fit when model_sine imported its
  fit functions. Its run now stands under its main guard.
- Icarus 13 takes no unpacked array as a module parameter, so the model reads
  the sixteen cell currents from a file that the bench writes.

Gate stress of the whole source:

Each run in these notes is a ``signoff sim`` run at tt on the schematics,
2026-12-24 07:52 to 08:45 UTC, on 7451cfb with the deck as described.

- The first decks of bench chain_stress stopped with a time step too small
  near the guard's park and after vddd returned, with 1 ns edges on vddd, an
  ideal edge on en, and a relative tolerance of 1e-3. vddd now ramps in 1 us
  and en comes through 10 kOhm and 1 pF with 10 ns edges, as from a pin.
- With a 100 ns step limit the run still stopped at a step of the phases 6 us
  after vddd had returned, with trapezoidal and with Gear integration alike;
  a 20 ns limit carries it.
- An ideal 20 uA source on irefs drove md_sine's reference pin to 17 V while
  en was low, because the path device opens in power-down and an ideal source
  has no compliance. The bench takes irefs from a kit PMOS copy on its own
  supply, as the driver's stress bench does, which stops at the supply.

The counter at transistor level in the chain:

The run below is a ``signoff sim`` run on the schematics, 2026-12-24
07:52 UTC, on 7451cfb with the chain deck of the counter.

- With reset held low through the operating point and released at 200 ns, the
  transient operating point finds the chain with the synthesised md_phase at
  transistor level, and the 100 kHz chain runs at tt under the sine source's
  own options (second-order Gear integration). A run of two periods took
  25 CPU-minutes and gave 393.34 uA and -60.73 dBc, the stand-in's figures
  within 0.01 uA and 0.01 dB. Three corners of the three chain benches would
  take several CPU-hours, so CI keeps the stand-ins, and ``make chain-logic``
  runs the chain with the counter at tt.

CI time with the sine source:

The times below are ``signoff sim`` runs on the schematics, 2026-12-24
07:50 to 09:30 UTC, on 7451cfb and b490106 with the decks as described.

- Settling the chain for half a period instead of a whole one gives the 1 MHz
  figures within 0.01 dB and saves about 30 % of its time; a quarter period
  moved the 1 MHz THD by 0.1 dB and was not kept.
- A 5 ns step limit in place of 2 ns at 1 MHz saved 2 % (372 s against 364 s
  at tt) and moved the image by 0.2 dB, so it was not kept. About 80 % of a
  chain run is the evaluation of the device models at each iteration, so the
  time follows the number of iterations and not the step limit.
- A 500 ns step limit in the quiet 200 us of the clock-stop and vddd-off
  benches took them from 122 s to 92 s and from 102 s to 88 s at tt, with
  their DC currents still under 0.1 nA. In the clock-stop bench it stopped
  the run with a time step too small at ss_cold, 116 us in, so only the
  vddd-off bench keeps it.
- The short chain of bench model_sine, with a 20 ns step limit, stopped with a
  time step too small at ss_cold with md_sine's switch slip planted, so the
  planted fault errored instead of failing its row. With 10 ns it stopped at
  ss_cold without the slip. With trtol=1 it ran, in 2.3 times the time. It now
  takes the chain bench's 5 ns limit, with which both runs end at ss_cold and
  the slip reads 5.03 % there.

The clean-clone CI run of commit 90f1321 (2026-12-24, 09:33 to 10:18 UTC,
nothing else running but two short flow runs near its end) took 44.6 minutes
and 260 CPU-minutes. The driver's configuration passed after 31 minutes; the
sine source's ran on alone for 13 more on a few cores, because its gate stress
bench, whose row is a project row, started only after every bench of a locked
row, and its model fault ran after its rows. Its row now comes first among the
project rows. Packed on all 8 cores, 260 CPU-minutes still take over 32
minutes, so the CI time stays open (signoff/pending, ci_time).

The clean-clone CI run of commit 1cc2d69 (2026-12-24, 22:24 to 23:43 UTC) ran
on a machine whose cores simulate the chain about 2.4 times slower: bench
chain_1meg at tt took 626 s alone there, against 264 s before. Every
configuration started at once on every core, so in the first half hour about
twice as many runs as cores shared the machine, and each of the three
chain_1meg runs, which start first because their rows are locked rows, was
still in its transient after signoff's 30 minutes and was stopped. Rows
sine_thd_1meg and sine_image_1meg had no value, the sine source's configuration
ended in SIGNOFF FAIL and CI failed, after 79 minutes and 449 CPU-minutes; every
other row held, every other configuration passed and every planted fault was
caught. The deck itself was not at fault: run alone on the same machine it gave
the figures of earlier runs (-40.98 dBc, image -54.98 dBc). ``make signoff`` now
shares the cores out by count, five to the sine source, four to the driver and
one to each of the macro and the cells, so that after the first minutes the
machine is oversubscribed far less (load averages of about 8 to 14 on 8 cores in the run
below, where it had stood near 17). The clean-clone CI run of f14f08b on the same
machine (2026-12-24 23:54 to 2026-12-25 01:16 UTC) passed in 82 minutes and 467
CPU-minutes: each chain_1meg run ended in about 10 minutes, the driver's
configuration passed about 59 minutes into the run, and the sine source's ended
in SIGNOFF OPEN with only its two pending THD rows open, every figure as in the
run of 90f1321 and its three planted faults caught. It ran on alone for the last
23 minutes: its gate stress run, 21 CPU-minutes there, started only after the
benches of the locked rows, and its planted faults came after it.

In the same run of 90f1321 bench phase_flow failed: under ``make test``, which
now runs the configurations through a make with a job server and output sync, the flow's
own make inherited those flags and found no rule for its first floorplan step.
The bench now starts the flow without the make variables of its caller, and
under the same make it routes and times md_phase as before (7.83 ns setup and
0.27 ns hold slack).

Substrate ties out of reach (LU.b)
----------------------------------

LU.b keeps every part of an N+Activ outside an NWell within 20 um of a
substrate tie. On the layouts of commit 36c79d5, layout/latchup.py (``make
latchup``) found 36 parts over 20 um in md_input, 3 in md_cmfb and the same 39
in the macro; sign-off's DRC passed all three, because the kit's deck flags a
shape only when no part of it is within reach.

- md_input. Its only ties ran along the bottom and the top, 1 um tall and
  0.8 um from the tail rows, and the inner edges of the two 10 um pair rows lay
  0.1 um beyond 20 um from them. Both ties first grew to 1.4 um, 0.4 um from
  the tails, and broke pSD.j1 in ``signoff run --only drc``: a tie's pSD must
  keep 0.4 um from an NFET gate in ThickGateOx, and its 0.03 um over the Activ
  left 0.37 um. They now grow to 1.35 um, 0.45 um from the tails, which brings
  the pair rows 0.25 um within reach. The devices and every pin stay where they
  were.
- md_cmfb. The bottom tie and the side tie were over 20 um from the left column
  of the cross-quad and from the sense series device. A 1 um tie now fills the
  3 um gap between the quad's columns; its vss leaves on Metal1 through the
  opening between the row-0 gate lines and on Metal3 to the tails' source strap.

In the clean-clone CI run of 49c911e (2026-12-25, 22:20 to 22:57 UTC) both
cells and the macro signed off, and ``make latchup`` found no part over 20 um
in any of the six drawn layouts.
