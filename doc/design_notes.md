# Design notes

Each entry is a failure met while the macro was brought up, with its cause and its fix. Every figure
comes from a schematic simulation with the kit's models, one ngspice thread, and names the run that
made it.

## Data pins charged the gated rail in sleep

The first sleep operating point (the function deck at tt, operating point only) had VDDP at 1.2 V
with the header off, and the macro drew 1.7 mA. The input flop's master stage was a transmission
gate from the D pin. A pin driven high in sleep passed through it and through the master's feedback
gate into the PMOS of the feedback inverter, whose source is VDDP, and so charged the rail. The
master input is now a clocked inverter, so a pin only ever reaches a gate.

## The array preset was lost in the sleep operating point

With the word-unique pattern given by `.nodeset`, direct Newton iteration failed in sleep, and
ngspice fell back to gmin stepping, which drops the node sets. Every cell settled at its metastable
point (0.74 V on both nodes at tt), which also drew the 1.7 mA above. Holding the cells with `.ic`
instead kept the pattern, but gmin stepping then ran for more than 15 minutes without finishing (the
function deck at tt, operating point only), while the same operating point without a preset took 20
s and the awake one 12 s.

The function and standby benches therefore start the transient with `uic` from a preset sleep state:
every cell, each output latch, and the always-on sleep nodes (SLP, SLPL, PCB, the selects) are given
by `.ic`, and the rest of the macro starts at 0 V. This is the collapsed rail of a long sleep. VDDP
is kicked to about 0.5 V through the header's gate capacitance in the first time step and then
follows its leakage. The wake that follows is the harder case for the cells, because the bitlines
start near 0 V. On the present design the operating point with the preset held converges in
sleep, and the standby bench now starts from it (see "The function bench grew past the CI budget").

## The start pulse did not set the cycle latch

The first whole-macro read (a six-cycle cut of the function deck at tt) never raised a wordline. The
edge pulse that sets the cycle latch came from three unloaded inverters and reached only 0.72 V for
about 50 ps. It is now five stages with gate loads, about 0.3 ns wide, and the cycle latch sets at
every edge.

## The first read after a wake was lost at the slow and skew corners

The first full sign-off run read every word right at tt and ff_hot, but at ss_cold, sf_cold and
fs_hot the first read after each wake left Q unchanged (bits_ok 507, unique_ok 253). SLPL, which
holds ctrl in reset and isolates the output latches, fell 21 to 23 ns after SLEEP at ss_cold,
sf_cold and fs_hot, after the first clock edge at 20 ns (pgate alone with 3 pF on VDDP). The gate
loads of the always-on delay chain were cut from 2/2 to 0.5/2, which gave 6.4 ns at ff_hot and 11.8
ns at ss_cold (sleep_release bench), and 6.5 and 12.0 ns with the high-threshold header. The wake and bitline restore take about 3 ns, so the lower edge
still holds. The sleep_release row now keeps the delay under 15 ns at every corner.

## The supply current rang in the power bench

The first power run at tt showed 370 uA drawn for 5 ns after each cycle and then 116 uA flowing back
into VDD for 40 ns, with the macro idle and VDDP flat. The same deck with Gear integration showed
neither, and the charge per cycle was the same within 2 % (2.4 pC on a read), so the swing was the
trapezoidal rule's ringing on the supply's large charge-based capacitance. The power and standby
benches now integrate with Gear. The function and access benches keep the trapezoidal rule, which
is faster and reads no current.

## The power bench counted the stimulus's own switching

The function bench drives each input's complement outside its setup and hold window, so that a
timing miss captures a wrong value. The power bench first used the same stimulus, and its
complement edges toggled every input flop's master twice a cycle: 51.8 uA at tt. Inputs now change
once a cycle in the power, access and standby benches, which gives 49.0 uA; gating the write timer
with WE then gave 48.2 uA (power bench, CI run).

## Read current above the planned window

The plan asked for 10 to 20 uA of read current at sf_cold, to slow the bitline. With the pass gate
at 0.42/0.5 and the pull-down at 0.84/0.5 the cell gives 35 to 83 uA across the corners (snm bench,
30 samples a corner, lowest at fs_hot, highest at ff_hot). A longer pass gate buys little: one pass
gate and pull-down at their operating point give 65 uA at tt with l=0.5 and still 45 uA with l=1.0
(single-cell operating points at the five corners, schematic), at a cost in write margin and area.
The cell was kept, and the sense timing was made to follow it instead (next entry).

## The sense enable did not follow the cell

In the first cut SAE came from the far end of a dummy wordline through two loaded inverters, and
the read wordline stayed open until SAE had reset the cycle and the decode had turned off. Every
bitline of the row fell to 0 V on every read, and the differential at SAE spread over a factor of
two across the corners (table below).

SAE now comes from a replica bitline. The dummy wordline's far end opens 8 replica cells onto a
column loaded like a real bitline. A skewed inverter senses it (RBLB), se_delay drives SAE two
gates later, and RBLB also ends the wordline enable, so the bitlines stop near the sensed swing.
The replica's pull-downs sit on WEQB, so it fires on reads only, and the write timer starts from
the dummy wordline instead. The first try had 6 replica cells and the old SAE driver. It still
gave 830 to 896 mV at tt (access bench, schematic), because the replica crossed its threshold
with 150 to 230 mV on the bitline and the three gates after it took 0.16 to 0.26 ns, about
2.4 mV/ps of bitline each. Wider balanced se_delay stages gained little, since each stage waits
for the slow ramp of the one before. What helped was skewing se_delay for its one critical edge
(a 3 um NMOS pulls its first node down, a 14 um PMOS pulls SAE up, and the reset edges are left
weak), with 8 replica cells, a half-size dummy path and the widened decoder fall path.

| Corner | WL rise (ns) | SAE (ns) | WL fall (ns) | Bitline at SAE (mV) | Latch nodes at SAE (mV) | Low bitline stops at (V) |
|---|---|---|---|---|---|---|
| tt, before | 1.06 | 1.41 | 2.17 | 821 to 836 | 428 to 466 | 0 |
| tt, after | 1.03 | 1.31 | 1.55 | 509 to 588 | 163 to 239 | 0.72 |
| ss_cold, before | 1.58 | 2.10 | 3.22 | 1022 to 1056 | 288 to 290 | 0 |
| ss_cold, after | 1.55 | 1.99 | 2.34 | 639 to 745 | 223 to 257 | 0.43 |
| ff_hot, before | 0.78 | 1.05 | 1.62 | 759 to 807 | 576 to 669 | 0 |
| ff_hot, after | 0.78 | 1.00 | 1.21 | 503 to 531 | 203 to 235 | 0.95 |
| sf_cold, before | 1.36 | 1.81 | 2.70 | 1133 to 1141 | 275 to 315 | 0 |
| sf_cold, after | 1.31 | 1.67 | 1.97 | 792 to 891 | 149 to 225 | 0.28 |
| fs_hot, before | 1.29 | 1.72 | 2.66 | 519 to 557 | 264 to 389 | 0 |
| fs_hot, after | 1.29 | 1.67 | 1.95 | 350 to 387 | 148 to 193 | 0.89 |

Times are from the first read's CLK edge to the 50 % points, over the access bench's six reads.
"Before" is the design of commit 3a1f302 with its schematic slice, "after" that of commit e62b8c2
with the extracted slice, both in the access bench started from its preset.

The plan's window of 150 to 400 mV at SAE is met only at fs_hot. The three gates after the replica
still set most of the swing, and the latch nodes bind from below: they trail the bitline through
the mux and the isolation PMOS, and keep only 25 to 45 % of its differential at SAE. A bitline
swing near 150 mV would leave the latch nodes under the 72 mV row at fs_hot and sf_cold. The item
stays open in signoff/pending. The access time is 2.71 ns at ss_cold, against 2.74 ns before.

## The latch nodes trail the bitline

With the planted SAE fault (se_delay fed from the dummy wordline, so the replica is skipped), the
bitline still carries 126 to 522 mV at SAE, above the 100 mV of the bl_diff row, but the latch
nodes fall to 30 mV at fs_hot, 47 mV at ss_cold, 48 mV at tt and 68 mV at ff_hot (access bench
with the patch, extracted slice; sf_cold keeps 89 mV). The sense
amplifier resolves what its latch nodes hold, so the latch-node differential at SAE is now a
project row (latch_diff, at least 72 mV, six times the 12 mV offset sigma limit), and it is the row
that the fault fails. The offset bench's input common mode now sits 0.2 V under the supply, in the
middle of where the latch nodes are when SAE fires (0.05 to 0.27 V under it, access bench,
extracted slice).

## A pull-down equal to the pass gate keeps a wide read margin

The planned read_snm fault sizes the cell's pull-down equal to its pass gate (0.42/0.5). The
lowest of 30 samples still reads 199 mV at sf_cold, 252 mV at ff_hot and 311 mV at fs_hot, above
the 140 mV row (snm bench with the patch applied, schematic), because the long pass gate is weak
against the pull-up's feedback. The fault stays in the configuration as a listed miss. A second
fault, the pass gates drawn at the minimum length of 0.15 um, gives 86 mV at ff_hot and 131 mV at
sf_cold and fails the row.

## The output latches set the standby current

Split by block at ff_hot (supply probes in every block, split runs before and after), the first
cut drew 1185 nA, of which the eight output latches took 851 nA, the header 157 nA, pgate's own
gates 74 nA and ctrl's always-on drivers 78 nA. The off 2 um pfet_01v8 of each Q driver leaked
about 100 nA. The header is now 30 fingers of pfet_01v8_hvt at 3/0.15, and every always-on PMOS
that is off in sleep with VDD across it is pfet_01v8_hvt, widened where its strength matters. The
total fell to 29.4 nA, of which the bitlines take 21 nA (standby bench, 0.029397 uA, two windows
0.3 % apart, 256 bits read back). The header's fingers stay at 3 um because the kit's ff model of
pfet_01v8_hvt at l=0.15 loses about half its drive per um between 3 and 5 um, which a 5 um finger
would only show at ff_hot. Note that a one-device deck run without the sign-off start-up file
(ngbehavior=hsa) gives leakage figures off by orders of magnitude.

The high-threshold Q driver and latch added 75 ps to the access time at ss_cold. Their set and
reset PMOS were doubled and the Q driver widened to 4.5 um.

## The access time grew with the new decoder sizes

Widening the decoder's fall path (to end the wordline sooner) loaded its rise path, and the high-
threshold output latch slowed the path after SAE, so the first extracted run read in 2.99 ns at
ss_cold against 2.74 ns before. One gate load of the decode wait was removed, since the shared
clock phases put the flop outputs out two gates earlier, the wordline enable's series PMOS went to
6 um, the predecoder's enable PMOS back to 1 um, the output latch's set and reset PMOS were doubled
and the Q driver widened, and se_delay was skewed. The access time is 2.71 ns at ss_cold (access
bench, extracted slice, commit e62b8c2).

## Charge a cycle

Split by block at tt (make charge), the first cut drew 2.49 pC on a read and 2.32 pC on a write
(schematic): the bitline restore 0.70 and 0.60 pC, ctrl 0.65 and 0.67 pC, the 14 flops' local
clock phases 0.30 and 0.41 pC, dout 0.26 pC on reads (the Q outputs), the row decoder 0.18 pC and
the dummy wordline 0.14 pC. The drawn slice then added 0.27 pC to a read and 0.35 pC to a write
(the slice's own wiring on SAE, PCB, the selects and the data lines), and the power bench read
51.1 uA at tt on the extracted macro, over the 50 uA limit. Four attempts were made:

| Attempt | Change | Read (pC) | Write (pC) | Average |
|---|---|---|---|---|
| 1 | replica timing, wordline ended from the replica | 2.52 | 2.35 | 48.7 uA (schematic) |
| 2 | shared clock phases for the flops, half-size dummy path | 2.35 | 2.15 | 45.0 uA (schematic) |
| 3 | smaller SAE driver | 2.31 | 2.16 | 44.7 uA (schematic), 50.9 uA (extracted slice) |
| 4 | A4:A3 decoded statically, precharge devices halved, write timer and start pulse set by long-channel stages, SAE driver skewed | 2.45 | 2.38 | 48.3 uA (extracted slice) |

Averages are the read and write charge at 20 MHz (make charge, extracted slice where named). The
replica cut the read bitline restore, but its SAE driver (0.27 pC on a read with the drawn slice)
took much of it back. A write discharges every half-selected bitline fully within 0.75 ns of its
pulse, so writes cost about as much as before. The 40 uA target stays open in signoff/pending.

## The function bench grew past the CI budget

The whole-macro function bench took 41 to 47 CPU-minutes a corner on a loaded machine (function at
tt and ss_cold, runs of the replica design), against 27 to 30 in the first cut's CI run. Its time
points were counted: about 124 a 20 ns cycle, of which 42 are idle steps held at the 0.5 ns step.
The function, access and power benches now let the simulator take steps of up to 2 ns between
cycles, which halved the access bench (154 to 87 s at tt) and moved its figures by under 3 %.

In the fresh-clone CI run of commit 6dc154c the function bench then took 21 to 25 CPU-minutes a
corner, but the standby bench ran for over 60 minutes at ff_hot and set the run's length. A 1 us
piece of its sleep showed why: with the harness's KLU solver ngspice needed 3,868 Newton iterations
for 153 time points, and with the sparse solver 369 for 75 (`rusage all`, ff_hot). The floating
bitlines and the gated rail leave the matrix nearly singular in sleep. The sparse solver, over the
whole bench, then gave windows 4 % apart (27.1 and 26.0 nA), against 0.3 % with KLU, so the
bench's agreement of its two windows had rested on the solver's steps. From 0 V with uic the
floating bitlines and VDDP charge through leakage for hundreds of microseconds, far beyond the
40 us bench.

The standby bench now solves the operating point with the preset held, so that VDDP and the bitlines start at
their leakage balance, and measures two 1 us windows before the wake. At ff_hot this gives 26.96 nA
with the windows 0.00002 % apart and every bit read back, in 7.7 minutes on a loaded machine
(`signoff sim signoff/bidrow.toml standby --corner ff_hot`, extracted slice, commit after
3e26ef7). The project's own patterns (the word-unique preset read after a wake, and the three data
words) moved from the function bench to a patterns bench of their own, which cut the function bench
from 3,465 to 2,705 ns and runs beside it.

## Drawing the column slice

The first extraction shorted the write driver's pull-down gates to SAE, because their end caps met
the latch's SAE poly pads. The pull-downs moved to the bottom of the slice. The first clean slice
then showed a 28 mV systematic offset against -0.08 mV on the schematic (sa_offset bench without
mismatch). SAE coupled 0.89 fF into XB but 0.44 fF into X, and VSS 2.08 fF into X against 1.1 fF,
because the latch sat far from its output stage with long risers of unequal neighbours. The sense
core was redrawn symmetric about the pair, with short mirrored X and XB routes (3.88 and 3.92 fF).
The nominal offset is now within 3.5 mV at every corner. The ABBA row still gives X two end drains
and XB one shared drain, worth about -22 mV alone, which the remaining wiring happens to cancel.

## Skew corners of this kit

In the kit's models the fs corner raises the NMOS threshold by about 27 mV and moves the PMOS
threshold 37 mV towards zero (read from the corner parameter files), so fs is the slow-NMOS,
fast-PMOS corner. The hardest write corner is therefore fs_hot, not sf_cold, and the lowest read SNM
is at sf_cold (306 mV, snm bench, first full sign-off run). The write_margin row runs at every
corner, which covers both.

## The model's bitline needs two nodes and a falling mux conductance

A single lumped capacitance for the bitline, data line and latch nodes gave 344 mV at tt against
487 mV on transistors (model bench, extracted slice), because the latch nodes trail the bitline.
The model now has two nodes, the array's bitline and then the data line with the latch, joined by
the mux and isolation devices. With a constant resistance between them it was still 7.9 % low at
sf_cold: the mux is a transmission gate whose PMOS loses overdrive as the bitline falls, and its
block bench shows the drop-to-current ratio rising from 5.4 to 12 kohm over 0.1 to 0.5 V of swing.
A conductance falling linearly with the swing brought the worst error to 3.07 % (sf_cold). The
model's latch-node differential still reads 2 to 33 % high, because the latch starts to regenerate
while its isolation devices are partly on and kicks about 1 fC back onto the data line, which the
block bench never sees. The read error probability is therefore optimistic, and stays under 1e-70
at every corner even with the transistor read's latch figure.

The model bench runs its transistor read with 10 ps steps. At the access bench's steps (about
90 ps during a read) the wordline's 50 % point and SAE came 0.1 ns late at tt and the bitline
differential read 4.6 % high (509 against 487 mV). The access bench kept its longer steps at
first, and a grid of breakpoints now caps them near each read (see "The access figures rested on
90 ps steps").

## The SAE slip moves the model

With SAE taken from the dummy wordline (the planted fault, applied to a copy), the model bench at tt
gives 266 mV from the model and 270 mV from transistors, against 482 and 487 mV in the design. The
model follows the earlier SAE through t_eff, and the read error probability rises from 2e-108 to
3e-15.

## The BIST's reset test and Icarus

The first reset test flagged seven unknown outputs. The bench held reset_n low from its declaration,
which gives Icarus no falling edge, so the asynchronous reset never fired; the bench now drives
reset low at a time of its own, 2 ns after a rising edge. In Icarus 13, $isunknown of a
concatenation returned 1 for known values, so the model and the bench test for an unknown with
`^value === 1'bx`. A design review then showed that the BIST's compare, written as an if on
Q != expected, is never taken when Q is unknown in RTL while the gates give fail unknown. The flag
is now a data expression, so an unknown propagates the same way in both.

## The simulator's gmin in the standby figure

At the default gmin of 1e-12 S the standby sweep read 3.3 to 3.5 nA at tt from -40 to 27 C, and
with gmin lowered to 1e-15 S it read 0.6 to 0.7 nA (`make standby-temp`, the macro with the
extracted slice). About 3 nA of the default-gmin figure is the simulator's own conductance from
every node to ground, which is most of the current up to 55 C. The sweep therefore runs at the
lower gmin, where the operating point above 55 C needs true gmin stepping, and takes about 83
CPU-minutes. The standby bench stays at the default gmin, so its 27.0 nA at ff_hot is the
conservative figure (23.7 nA with the lower gmin).

## The access figures rested on 90 ps steps

The access bench let ngspice choose its step through each read, and at fs_hot it took about 90 ps
around SAE, whose edge lasts about 50 ps (39 time points from the clock edge to 3.5 ns after it,
`signoff sim signoff/bidrow.toml access --corner fs_hot` on commit cc316b4). The bitline and
latch-node differentials were interpolated across the SAE edge and the access time across the Q
edge, and read from 1 to 18 % high, read by read. A PWL source that drives nothing
(benches/access_grid.stim, written by bidrow/stimulus.py) now puts a breakpoint every 20 ps from
each clock edge to 3.5 ns after it, which keeps the step at or under 10.5 ps there. Between reads
the step may still grow to 2 ns.

To show that the grid is fine enough, the same bench was run with a 10 ps grid over the same
span, from a scratch deck. The table gives the worst of the six reads at fs_hot, on the macro with
the extracted slice.

| Figure | Free step | 20 ps grid | 10 ps grid | Largest change of one read, 20 to 10 ps |
|---|---|---|---|---|
| Access time (ns) | 2.23 | 2.08 | 2.08 | 0.05 % |
| Bitline differential at SAE (mV) | 350 | 329 | 329 | 0.08 % |
| Latch-node differential at SAE (mV) | 148 | 147 | 147 | 0.27 % |

Halving the step near each read moved no figure of any read by more than 0.3 %. The grid raises
the bench's analysis time at fs_hot from 31 s to about 3 minutes, and the 10 ps grid to about 5.
Tightening ngspice's truncation error tolerance (trtol=1) instead still left 92 ps steps.

## The input pair on one diffusion

The pair's end dummies were separate islands, so the X-side fingers sat at the bare ends of the
pair's diffusion, and the kit's length-of-diffusion model gave them a threshold about 8 mV above the
XB side's (one nfet 1/0.5 at tt). Neither the extracted netlist, which carries no sa or sb, nor a
sigma statistic shows that. The pair is now drawn up the slice's axis on one diffusion, in the row
D D S A X A S B XB B S B XB B S A X A S D D, with every device in two 1/0.5 fingers around its own
drain, so the X and XB drains are equal. The diffusion is 9.61 um long, which does not fit across
the 6.8 um slice, and the slice grew from 174.9 to 229.5 um2.

The finger width was chosen from the offset sigma on the schematic slice at fs_hot (30 samples,
`signoff sim signoff/col_slice.toml sa_offset --corner fs_hot --schematic`, from commit cc316b4):

| Pair | Sigma (mV) |
|---|---|
| Four 1/0.5 devices, as drawn before | 7.08 |
| Eight 0.5/0.5 fingers | 8.84 |
| Eight 0.75/0.5 fingers | 6.73 |
| Eight 1/0.5 fingers | 5.84 |

The 1 um fingers were kept, because the extracted slice reads about a fifth above the schematic.
The number of dummies was chosen from the mean offset bench (schematic senseamp with the drawn sa
and sb). One dummy at each end left -1.77, -1.66 and -1.89 mV at tt, fs_hot and ss_cold, and two
left -0.85, -0.80 and -0.90 mV, so two are drawn. With sa and sb left off the same deck gives
-0.005 mV.

The dummy gates are tied to FOOT, the diffusion on both their sides. Tied to VSS they were
extracted as devices from FOOT to FOOT with their gates on VSS, which LVS does not drop, and the
match failed.

The equal drains uncovered a wiring imbalance in the sense core. XB carries 0.13 fF more than X,
mostly to VDD and VDDP, and the extracted slice's nominal offset (the sa_offset deck with mismatch
off and a finer search) went from -0.08 mV in the old drawing to +3.89 mV at tt. The old X end
drains had hidden it. A met1 stub on X, 1.4 um long, brings it to 0.17, 0.18, 0.81, -0.51 and
1.07 mV at tt, fs_hot, ss_cold, ff_hot and sf_cold. Stubs of 0.8 and 1.6 um gave 1.60 and -0.40 mV
at tt.

The macro's configuration simulates the column slice extracted, and signoff drops a deck's own
copy of any of its cells, so the mean offset deck's include of the hand-written senseamp was
dropped and the deck failed. The senseamp is therefore listed as a cell of its own in
signoff/bidrow.toml. The extracted slice is flat, so this does not change what the other benches
simulate (the access bench's cells still hold the extracted col_slice).

With the stub in place, the slice and the macro gave these figures. Each was run on the tree of
commit d288df7, one corner at a time, on the extracted slice except the mean offset row, which is
the schematic senseamp with its drawn sa and sb.

| Run | Corner | Figure |
|---|---|---|
| `signoff sim signoff/col_slice.toml sa_offset` | tt | sigma 5.41 mV, mean of 30 samples -0.57 mV |
| `signoff sim signoff/col_slice.toml sa_offset` | fs_hot | sigma 5.43 mV (8.34 mV before), mean -0.87 mV |
| `signoff sim signoff/bidrow.toml access` | fs_hot | latch_diff 114.2 mV (148.1 mV before), bl_diff 331.8 mV, access 2.26 ns |
| `signoff sim signoff/bidrow.toml sa_mean_offset` | tt, ss_cold, ff_hot, sf_cold, fs_hot | -0.85, -0.90, -0.78, -0.90, -0.80 mV |

The latch-node differential fell by a fifth, because the larger pair loads X and XB. The offset
bench's resolve time at fs_hot is 0.25 to 0.27 ns over its samples.

## The model took its window from the transistor read

The model's develop window was SAE minus WL of the very transistor read that it was compared with,
and its column bench was fitted over that window too. The SAE slip (SAE from the dummy wordline,
applied to a copy) moved both sides together, 266 against 270 mV at tt, so no timing slip could
fail the model_bl_diff row. The window now comes from the model's own timing bench of the read
path, in which the flops, ctrl, the row decoder with one row's load, and dummy_wl with se_delay
and SAE's real load all run on VDDP through the header from one clock edge. The column bench is
fitted over a fixed 0.45 ns from its own wordline, and the offset's mean and spread come from a
ten-seed mismatch run of the extracted slice plus the schematic amplifier's nominal offset. The
timing bench's window is 0.9 to 1.3 % longer than the macro's at the five corners, and the slip
now gives 480.77 mV from the model against 269.69 mV on transistors at tt (78.3 %, the model
bench in a copy of commit d9f3b44 with the fault applied).

With the fixed span, the conductance law that fell linearly with the swing was fitted up to 954 mV
at sf_cold, where the mux's PMOS is nearly off and its NMOS carries the current, so the fitted
line reached almost zero at the end of the span (190.5 uS less 192.6 uS/V). The model read 702.01
against 763.88 mV at sf_cold (8.10 %), 4.10 % at ss_cold, 1.73 % at tt, 0.86 % at ff_hot and
0.67 % at fs_hot (`signoff sim signoff/bidrow.toml model` at each corner, from commit cc316b4 with
the new benches not yet committed). A quadratic term in the conductance follows the NMOS taking
over, and brings the worst corner to 5.74 % (sf_cold) on commit d9f3b44. A shorter span for the
linear law was no cure. Refitted to the same runs' column benches over 0.25 ns, it extrapolates,
and the model's own swing at ss_cold ran past the point where the fitted conductance reaches zero.

## The slice benches drove the slice from ideal sources

The offset and write margin benches drove PCB, the column selects, D, WEI and SLPL from ideal
sources, and the write bench drove the wordline from an ideal source through 1 kohm. Every
control pin of the slice is now driven by a sky130_fd_sc_hd buffer on a bench supply of its own,
as the macro benches drive their pins. A shared line carries the pin load of the other seven
slices and its wire, and each buffer was chosen for the edge that the macro's own driver gives at
that pin. The macro's edges come from the power bench's deck run to its first write and read with
the control nets saved, at tt and ss_cold (whole macro, extracted slice). Static pins are held by a
buf_2 with its input tied to a rail.

| Pin | Bench driver and load | Bench 10-90 rise/fall, tt (ns) | Macro, tt (ns) | Bench, ss_cold (ns) | Macro, ss_cold (ns) |
|---|---|---|---|---|---|
| WL | buf_8, 65 fF | 0.14 / 0.07 | 0.14 / 0.08 | 0.24 / 0.09 | 0.19 / 0.09 |
| WEI | buf_2, 36 fF | 0.33 / 0.14 | 0.32 / 0.16 | 0.55 / 0.17 | 0.45 / 0.17 |
| PCB | buf_6, 39 fF | 0.12 / 0.07 | 0.15 / 0.13 | 0.21 / 0.08 | 0.20 / 0.15 |
| SAE, offset bench | buf_2 | 0.13 rise | 0.14 rise | 0.21 rise | 0.18 rise |
| D, write bench | buf_2, 6 fF | 0.10 / 0.06 | 0.10 fall | 0.16 / 0.07 | 0.11 fall |

The buffers delay the rising and falling edges by different amounts, and these move with corner
and sample, so a fixed PWL pulse no longer gives a fixed overlap at the cell. The write bench
therefore trims the pulse at the buffer inputs in two correction runs and prints the overlap it
got between the 50 % points of WL and WEI (write_overlap_ns). WEI leads the wordline by about
0.1 ns at tt, as in the macro. Note that the old bench's ideal WEI and its RC wordline overlapped
for 0.78 ns at the 50 % points, not the 0.83 ns it was written for (nominal run of its deck at tt).

The first cut of the offset bench placed the new drivers ahead of the slice in the deck. Its sigma
at tt fell from 8.18 to 5.64 mV, because ngspice draws mismatch in netlist order and every sample
of the slice was drawn afresh. With the drivers after the slice and the output latch, each seed
gives the slice the same draw as before, and no sample's offset moved by more than 0.16 mV (one
step of the bisection) at tt or fs_hot. The drivers of both benches now stay after the blocks
under test.

| Bench, corner | Before | After |
|---|---|---|
| sa_offset, tt | sigma 8.180 mV, mean -0.573 mV, t_resolve 0.2033 ns | sigma 8.197 mV, mean -0.573 mV, t_resolve 0.2034 ns |
| sa_offset, fs_hot | sigma 8.345 mV, mean -1.417 mV, t_resolve 0.2492 ns | sigma 8.359 mV, mean -1.427 mV, t_resolve 0.2492 ns |
| sa_offset, ss_cold | not run | sigma 7.762 mV, mean -1.609 mV, t_resolve 0.3390 ns |
| sa_offset, ff_hot | not run | sigma 8.004 mV, mean 0.964 mV, t_resolve 0.1462 ns |
| sa_offset, sf_cold | not run | sigma 8.065 mV, mean 1.750 mV, t_resolve 0.2883 ns |
| write_margin, every corner | 2 flips in each of 30 samples | 2 flips in each of 30 samples, overlap 0.8299 to 0.8300 ns |

Each row is 30 fixed-seed samples from `signoff sim signoff/col_slice.toml sa_offset --corner C
-j 2` or `signoff sim signoff/bidrow.toml write_margin --corner C -j 2` (extracted slice, schematic
cell), before and after the change on commit cc316b4. The t_resolve figures are means.

The real edges make the cold corners the tightest writes. At nominal mismatch, the written node
crosses half supply 0.93 ns after the overlap starts at ss_cold and 0.82 ns at sf_cold, against
0.68 and 0.57 ns with the ideal drive, because the buffers' high-threshold PMOS give slow WEI and
wordline rises at -40 C. At ss_cold the node crosses after WEI has fallen but before the wordline
has, and every sample still flips.

## The wider pair put the average current over its limit

The first drawing of the pair on one diffusion used 1 um fingers, which doubled the pair's gate
area. The whole sign-off run of commit 51338df (fresh clone) then read 51.2 uA at tt against the
specification's 50 uA, with every other row met. Split by block (`make charge`, extracted slice),
a read cycle drew 2.71 pC against 2.45 pC with the old drawing (commit e2b8afd) and a write 2.42
against 2.38 pC. The eight slices' VDD and VDDP branches carried most of the rise, because every
read pulls one latch node to VSS and the precharge then restores it, with the gates of four
fingers on each node. The finger width was therefore chosen again, from the charge split and the
extracted slice's offset (30 samples, `signoff sim signoff/col_slice.toml sa_offset`):

| Finger | Read (pC) | Write (pC) | Average current at 20 MHz | Offset sigma, tt and fs_hot |
|---|---|---|---|---|
| 1 um | 2.71 | 2.42 | 51.3 uA | 5.4 and 5.4 mV |
| 0.6 um | 2.57 | 2.40 | 49.6 uA | 7.0 and 7.1 mV |
| 0.5 um | 2.53 | 2.39 | 49.2 uA | 11.0 and 10.9 mV |

The 0.6 um fingers are drawn. The power bench reads 49.6 uA at tt with them (`signoff sim
signoff/bidrow.toml power`), so the row is met with 0.4 uA to spare, less than the 1.6 uA before
the pair was redrawn. The mean offset bench reads -0.75 mV at tt and -0.69 mV at fs_hot, the
offset samples' mean is -0.69 and -0.78 mV, and the access bench at fs_hot reads 130 mV on the
latch nodes, 318 mV on the bitline and 2.09 ns. Narrower fingers lose more to the kit's width
term than the smaller area alone would give, so 0.5 um fingers came out near the sigma limit.

## CI grew past its aim

The fresh-clone `.ci/run` of commit 6f22af1 took 48 minutes on 8 cores, against 33 minutes for
commit 37b0f4e and the specification's aim of 30. The row checks took 30 minutes and the planted
faults 18. The access bench's time grid raised it from about 1 to 3 CPU-minutes a corner, the
model bench's own timing, column and mismatch benches from 1.4 to 3.3, and the offset bench's
buffers and finer pair from 1.9 to 4.1. The new model fault reruns the model bench at every
corner, and the SAE fault the access bench. The function bench is 13 to 16 CPU-minutes a corner.

## The model's column bench stopped at fs_hot

With the pair on one diffusion, the model bench at fs_hot stopped in the first picosecond of its
column bench on a time step too small at a mux PMOS of the extracted slice (`signoff sim
signoff/bidrow.toml model --corner fs_hot`, commit 5cff81a). The bench started with uic, so the
buffered select and precharge lines started at 0 V against bitlines held at VDD. It now starts
from its operating point with the array preset, bitlines and data lines held by .ic, and ran at
every corner in the sign-off run of 6f22af1 (3.2 to 3.4 CPU-minutes a corner).


## The periphery's wiring

Until now ctrl, the flops, the predecoder, wldrv and dout were simulated with no internal wiring,
while the top netlist still loaded PCB, the selects, WEI and SAE with 5.5 fF each for the run
across eight slices that the drawn slice's extraction already holds. Each of those blocks now
carries an estimate of its own wiring at the end of its file: about 0.1 fF/um (the kit's li1 and
met1 at minimum width, area plus fringe from its Magic tech file, with neighbours), times a length
for each net in a standard-cell row (1 um for a stack node, 3 to 6 um between neighbouring gates,
8 to 16 um for a net that reaches several gates). The slice controls keep 1 fF at the top level for
the run from ctrl and se_delay to the slice row.

| Design | Read (pC) | Write (pC) | Average current at 20 MHz |
|---|---|---|---|
| no internal wiring (commit c9f5d02) | 2.57 | 2.40 | 49.6 uA |
| wiring estimated (commit c99a231) | 2.65 | 2.45 | 50.9 uA |

Charges are from `make charge` (extracted slice, tt) at each commit, the averages from the power
bench at tt (the sign-off run of c9f5d02, and `signoff sim signoff/bidrow.toml power --corner tt`
at c99a231). The wiring took 0.081 pC from a read and 0.055 pC from a write: the flops 0.017 and
0.021 pC, dout 0.017 pC on a read, and ctrl 0.039 and 0.025 pC, net of the 4.5 fF lines that
left PCB and the selects. The average current went 0.93 uA over the specification's 50 uA.

## The closing cell current was scaled against the wrong wordline

The model's cell current follows the timing bench's wordline when it closes inside the develop
window. It was first scaled by the cell's DC current at the closing wordline over that at the level
where the fall starts, 5 % of the supply under the peak, which leaves the scale at 1 when the edge
starts. Because the column bench's open wordline sits above that level, the model overstated the
cell's current all through the edge. It was checked against the column bench itself, run once
more with its WLEN source falling at 1.45 ns in place of 2.5 ns, so that its wordline closed 224 ps
(tt) and 175 ps (fs_hot) after its rising 50 % point. That bench's bitline differential is a
transistor reference for a closing wordline. The model took its fits from the model bench's own
open-wordline runs and the early bench's wordline as V_WL. The early bench and the comparison were
run by hand with the model bench's header and netlist of commit c9f5d02 at tt and fs_hot. Neither
is part of the project.

At fs_hot the cell removed 0.726 fC from the start of the edge on transistors and 0.925 fC in the
model, and the model's bitline differential 450 ps after the wordline rose was 89.4 against
83.8 mV (6.73 % high, model code of commit f4eac5f). The scale is now the current at the closing
wordline over that at the column bench's own wordline at the same time. With it (commit 2996e98)
the model removes 0.757 fC from the start of the edge, and its differential from 250 to 450 ps
after the rise lies within -3.54 to +2.18 % of the transistors' at fs_hot and -4.16 to +0.47 % at
tt. Just after the close the model's two nodes settle a little faster than the transistors'.

## Clock and control charge of the periphery

The eight data flops now run from clock phases of their own, DCKB and DCKP, which the clock gate
(ckgate) switches on write cycles only. Its latch follows the WE pin while CLK is low and holds
while CLK is high, and a NAND of the latch with CLK and an inverter after it give the two phases.
The latch is clocked by CKB and CKP, which close it within 0.2 ns of the clock edge at tt, well
inside the 0.5 ns hold of WE. The NAND takes CLK itself, so DCKB is already high when the latch opens
again. The address and WE flops keep CKB and CKP. The data flops hold the last written word
through reads, and nothing reads DQ then, because WEI gates the write drivers.

In ctrl, the start pulse chain is now three stages at l=0.5 driven from CKB, in place of a clock
inverter of its own and five stages, since every node of that chain switches on both clock edges.
The start pulse rises 59 ps later than before at tt and lasts 0.542 ns against 0.365 ns (the deck
of `make charge` with ctrl's nodes saved, commits c9f5d02 and a58fd88). The clock phase drivers
were cut from 1.5/3 to 1/2 um for the six flops and the gate, the decode wait lost its gate load
on W2 to make up the later start, the flops' master input PMOS went from 0.84 to 0.42 um, and the
NMOS that turns precharge back on went from 2 to 1 um.

Each attempt was split by block with `make charge` (tt, extracted slice) and measured with
`signoff sim signoff/bidrow.toml power --corner tt -j 1` (tt, extracted slice), on the commit
named. The power bench of attempt 3 was not run.

| Attempt | Commit | Change | Read (pC) | Write (pC) | Power bench |
|---|---|---|---|---|---|
| 0 | c9f5d02 | none | 2.57 | 2.40 | 49.6 uA |
| 1 | 3809c93 | data flops clocked on writes only | 2.44 | 2.54 | 49.7 uA |
| 2 | 4c808d9 | start pulse chain from CKB, smaller clock phase drivers | 2.42 | 2.52 | 49.3 uA |
| 3 | 8b764ad | 0.42 um PMOS in the decode wait's rising stages, no gate load on W2, 0.42 um master input PMOS | 2.39 | 2.50 | not run |
| 4 | a58fd88 | decode wait's PMOS back at 0.84 um | 2.40 | 2.50 | 49.0 uA |
| 5 | 67e86ae | 1 um precharge turn-on NMOS | 2.40 | 2.50 | 48.9 uA |

The split by block, read and write in pC, after each attempt:

| Block | Supply | c9f5d02 | 3809c93 | 4c808d9 | 8b764ad | a58fd88 | 67e86ae |
|---|---|---|---|---|---|---|---|
| dff (14) | VDDP | 0.174 / 0.254 | 0.125 / 0.305 | 0.124 / 0.305 | 0.115 / 0.306 | 0.115 / 0.306 | 0.115 / 0.306 |
| ckgate | VDDP | | 0.011 / 0.096 | 0.011 / 0.096 | 0.010 / 0.091 | 0.010 / 0.091 | 0.010 / 0.091 |
| ctrl | VDDP | 0.362 / 0.508 | 0.312 / 0.462 | 0.295 / 0.443 | 0.280 / 0.430 | 0.285 / 0.435 | 0.285 / 0.435 |
| ctrl | VDD | 0.112 / 0.249 | 0.112 / 0.248 | 0.112 / 0.247 | 0.112 / 0.247 | 0.111 / 0.247 | 0.107 / 0.243 |
| dummy_wl | VDDP and VDD | 0.162 / 0.090 | 0.162 / 0.089 | 0.162 / 0.090 | 0.162 / 0.089 | 0.162 / 0.089 | 0.162 / 0.090 |
| se_delay | VDDP | 0.275 / 0 | 0.274 / 0 | 0.275 / 0 | 0.275 / 0 | 0.274 / 0 | 0.274 / 0 |
| rowdec | VDDP | 0.139 / 0.197 | 0.138 / 0.197 | 0.138 / 0.197 | 0.139 / 0.197 | 0.138 / 0.197 | 0.138 / 0.197 |
| array16x16 | VDD | 0 / 0.038 | 0 / 0.038 | 0 / 0.039 | 0 / 0.039 | 0 / 0.038 | 0 / 0.038 |
| col_slice (8) | VDDP | 0.346 / 0.355 | 0.315 / 0.385 | 0.309 / 0.385 | 0.312 / 0.386 | 0.313 / 0.386 | 0.313 / 0.389 |
| col_slice (8) | VDD | 0.718 / 0.705 | 0.716 / 0.706 | 0.720 / 0.707 | 0.715 / 0.707 | 0.718 / 0.705 | 0.721 / 0.703 |
| dout (8) | VDD | 0.284 / 0 | 0.284 / 0 | 0.284 / 0 | 0.282 / 0 | 0.283 / 0 | 0.282 / 0 |
| total | | 2.565 / 2.398 | 2.437 / 2.535 | 2.416 / 2.516 | 2.395 / 2.497 | 2.403 / 2.500 | 2.401 / 2.497 |

Attempt 1 moved the flops' and the slices' figures, attempts 2 to 4 ctrl's VDDP branch and
attempt 5 its VDD branch. The small rows (pgate, the flops' VDD branch) are left out.

### The clock gate in the power bench

The clock gate alone did not lower the power bench (49.6 to 49.7 uA). The gate saves the data
flops' clock load on every read, 0.050 pC in ctrl's VDDP branch, but draws 0.096 pC itself on a
write (two phases of about 25 fF, each with 7 fF of new wire) and 0.011 pC on a read, when its
latch follows WE. Its first sizes (1.5 um series NMOS, 1.68 um PMOS and a 1/2 um inverter) drew
0.104 pC on a write. Note that the split's read and write are not a fair comparison here. The
power stimulus changes D shortly before a read edge, so the old flops took the new word on that
read, outside the measured pair, while the gated flops take it on the next write, inside it. That
moves about 0.05 pC of the flops and 0.03 pC of the slices' VDDP branch (the write drivers' data
inverters) from the read to the write column. Over the power bench's ten cycles both designs take
every new word once.

The top level's CKB and CKP wire loads (12 fF each) still stand for 120 um to all 14 flops,
although the phases now reach six flops and the gate, so the data flops' wire is counted twice,
about 0.025 pC a cycle (0.5 uA). About 5 fF each would match the shorter run. They were left for
the periphery's wiring estimate.

### The decode wait

With 0.42 um PMOS in the decode wait's rising stages (attempt 3) the wordline rose 66 ps later at
tt, and the access time at ss_cold grew to 2.67 ns (`signoff sim signoff/bidrow.toml access
--corner ss_cold`, commit 8b764ad, extracted slice) against 2.55 ns on c9f5d02. The wait on the falling edge became faster instead, and the write pulse at ff_1v98_cold
shrank by 80 ps. The PMOS went back to 0.84 um in attempt 4, and the access time at ss_cold is
2.56 ns on commit 67e86ae. At tt the wordline of a read rises 4 ps later on a58fd88 than on
c9f5d02 and the flops' CKP 10 ps earlier, so the decode keeps its time (the deck of `make charge`
with ctrl's nodes saved, both commits).

### The write pulse

A shorter write pulse was not tried. The write timer is an inverter chain, so the pulse is longest
where the cell is slowest and shortest at the fast cold crossing: on c9f5d02 the wordline of a
write is high for 1.45 ns at tt (the deck of `make charge` with ctrl's nodes saved) and 1.03 ns at
ff_1v98_cold, where WEI and the wordline overlap for 0.932 ns (`signoff sim
crossings/crossings.toml write_pulse --corner ff_1v98_cold`). The half-selected bitlines are fully
discharged 0.75 ns into the pulse at tt (see "Charge a cycle"), so a cut saves charge only once the
pulse at tt is under 0.75 ns, which would bring the pulse at ff_1v98_cold to about 0.5 ns. There
the written cell flips 0.43 ns after WEI rises, and the crossings' write_flip row needs WEI at
least twice as long. The write margin bench, which runs the shortest pulse of the macro at every
corner, already flips the cell only after WEI has fallen at ss_cold with 0.83 ns (see "The slice
benches drove the slice from ideal sources"). A pulse that tracks the cell, for example one ended
from a replica write, would be needed.

### Checks

The final design was checked with these runs, on commits 67e86ae to e4f58cf, which differ only in
comments, the notes and a test. The whole-macro benches simulate the extracted slice, and the
write margin bench the extracted slice with the schematic cell.

| Run | Corner | c9f5d02 | Final |
|---|---|---|---|
| `signoff sim signoff/bidrow.toml function` | tt | not run | 512 bits |
| `signoff sim signoff/bidrow.toml function` | fs_hot | not run | 512 bits |
| `signoff sim signoff/bidrow.toml access` | ss_cold | 2.55 ns, 588 mV, 161 mV | 2.56 ns, 589 mV, 163 mV |
| `signoff sim signoff/bidrow.toml access` | fs_hot | 2.09 ns, 318 mV, 130 mV | 2.12 ns, 319 mV, 131 mV |
| `signoff sim signoff/bidrow.toml power` | tt | 49.6 uA | 48.9 uA |
| `signoff sim signoff/bidrow.toml write_margin` | fs_hot | not run | 2 flips in each of 30 samples |
| `signoff sim signoff/bidrow.toml model` | tt | not run | 1.59 % |
| `signoff sim crossings/crossings.toml write_pulse` | ff_1v98_cold | overlap 0.932 ns, WEI 1.02 ns, flip at 42.4 % | overlap 0.879 ns, WEI 0.957 ns, flip at 44.8 % |
| `signoff sim crossings/crossings.toml pin_timing` | ff_1v98_cold | not run | 48 bits |
| `signoff sim crossings/crossings.toml pin_timing` | ss_cold | not run | 48 bits |

The access figures are the access time, the bitline differential and the latch-node differential
at SAE, worst of six reads. The write pulse at ff_1v98_cold is 53 ps shorter than before. WEI
rises 28 to 43 ps later there, after the later start pulse, and falls between 33 ps earlier and
16 ps later, because the wordline enable turns off faster once W6 has fallen with the cycle latch,
and the decode wait without its gate load falls sooner. The write margin bench keeps its 0.83 ns pulse, which is
still under the macro's shortest.
The standby, patterns and sleep_release benches and the other corners were not run.

## The read wordline ended from the replica

Ending the wordline through ctrl's enable, the predecoder and the driver left it open for 0.19 to
0.34 ns after SAE (table below), so every read bitline kept falling after it was sensed. At SAE the bitlines
carried 318 to 810 mV, against the planned window of 200 to 400 mV, while the latch nodes, which
trail the bitline through the mux and the isolation PMOS, kept only 130 to 181 mV. Moving SAE alone
could not reach the window, because 400 mV on the bitline at sf_cold would have left the latch
nodes well under their 72 mV row.

The read wordline is now ended by the replica itself, and SAE fires once the bitline has shared
its charge with the latch nodes. RBLB drives a kill NMOS on every wordline driver's output and a
shared 16 um header that lifts the drivers' PMOS off their supply, so the row closes one gate after
the replica trips. The dummy path's predecode copy is ended by RBLB as well. se_delay has two more
stages, which put SAE 0.09 to 0.29 ns after the wordline's fall, and the bitline and the latch
nodes are then within 29 to 81 mV of each other. ctrl's enable still follows RBLB, so the
predecoder line is low before precharge returns and RBLB releases the kill. Writes are unchanged,
since the replica's pull-downs sit on WEQB and the kill stays low.

With the kill alone, the differential stayed too wide, because nearly all of the wordline's
on-time was gate delay (the dummy wordline's lag, the sense inverter and the kill). The on-time
was 0.40 ns at sf_cold and 0.45 ns at fs_hot, where the cell current is about half. Two changes
made the on-time follow the cell current. The replica cells are opened from the predecode copy,
0.1 to 0.2 ns ahead of the read wordline, so that this lead stands for the sense and kill delays.
Only 3 of the 8 replica cells read, so that their discharge sets most of the on-time, which is
now 0.31 ns at sf_cold and 0.40 ns at fs_hot. The steps are in the table below.

| Step | On-time, sf_cold (ns) | Bitline and latch nodes, sf_cold (mV) | On-time, fs_hot (ns) | Bitline and latch nodes, fs_hot (mV) |
|---|---|---|---|---|
| predecoder line ended by RBLB, 8 replica cells on the dummy wordline | 0.484 | 939 to 962, 246 to 273 | 0.511 | 430 to 463, 226 to 250 |
| kill on each wordline driver instead | 0.400 | 510 to 575, 338 to 358 | 0.446 | 273 to 293, 251 to 276 |
| replica cells opened from the predecode copy | 0.291 | 285 to 310, 219 to 244 | 0.296 | 154 to 165, 131 to 146 |
| predecode copy's PMOS doubled, 5 replica cells | 0.202 | 140 to 146, 117 to 131 | 0.292 | 152 to 158, 129 to 140 |
| 2 replica cells | 0.414 | 643 to 646, 312 to 326 | 0.536 | 339 to 374, 294 to 330 |
| 3 replica cells | 0.306 | 325 to 326, 241 to 253 | 0.408 | 244 to 260, 211 to 230 |

These steps come from the access deck cut to its first two reads and run directly with ngspice on
the branch's netlists, with the extracted slice (on-time between the wordline's 50 % points of the
second read). SAE's delay changed between the steps, so their differentials are not all taken at
the same time after the close. A small first sense stage followed by two buffers, tried in place of the single
skewed inverter, made RBLB 20 to 25 ps later at sf_cold and ss_cold and was dropped.

The table gives each corner before and after. "Before" is commit c9f5d02 and "after" commit
4d941ba, both from `signoff sim signoff/bidrow.toml access --corner C -j 1` with the extracted
slice, as the range over the six reads. Times run from CLK to the 50 % points.

| Corner | Design | WL rise (ns) | WL fall (ns) | SAE (ns) | Bitline at SAE (mV) | Latch nodes at SAE (mV) | Low bitline stops at (V) | Access time (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | before | 0.920 to 0.935 | 1.43 to 1.44 | 1.20 to 1.21 | 473 to 506 | 147 to 167 | 0.767 to 0.830 | 1.63 to 1.64 |
| tt | after | 0.933 to 0.947 | 1.22 to 1.24 | 1.37 to 1.39 | 303 to 316 | 244 to 263 | 1.40 to 1.42 | 1.79 to 1.82 |
| ss_cold | before | 1.43 to 1.45 | 2.19 to 2.21 | 1.85 to 1.87 | 588 to 642 | 161 to 181 | 0.465 to 0.490 | 2.52 to 2.55 |
| ss_cold | after | 1.45 to 1.48 | 1.84 to 1.88 | 2.13 to 2.16 | 308 to 325 | 256 to 275 | 1.18 to 1.20 | 2.79 to 2.83 |
| ff_hot | before | 0.693 to 0.704 | 1.09 to 1.10 | 0.903 to 0.913 | 455 to 482 | 139 to 157 | 1.01 to 1.07 | 1.23 to 1.25 |
| ff_hot | after | 0.702 to 0.713 | 0.926 to 0.939 | 1.02 to 1.03 | 301 to 312 | 220 to 235 | 1.60 to 1.62 | 1.34 to 1.36 |
| sf_cold | before | 1.22 to 1.24 | 1.88 to 1.90 | 1.57 to 1.59 | 747 to 810 | 138 to 159 | 0.303 to 0.390 | 2.15 to 2.17 |
| sf_cold | after | 1.24 to 1.26 | 1.55 to 1.58 | 1.83 to 1.86 | 313 to 330 | 240 to 258 | 1.15 to 1.17 | 2.39 to 2.42 |
| fs_hot | before | 1.15 to 1.17 | 1.79 to 1.80 | 1.51 to 1.52 | 318 to 341 | 130 to 148 | 0.941 to 0.992 | 2.05 to 2.09 |
| fs_hot | after | 1.17 to 1.19 | 1.58 to 1.59 | 1.73 to 1.75 | 244 to 260 | 211 to 231 | 1.31 to 1.32 | 2.26 to 2.30 |

The access time grew by 0.11 to 0.28 ns, because SAE now waits for the charge to share, and is
2.83 ns at ss_cold. The low bitline stops 0.33 to 0.85 V higher.

The smaller swing cut the bitline restore (col_slice on VDD) from 0.718 to 0.500 pC a read, but
RBLB now switches the 16 kill NMOS and the header, about 100 fF, and dummy_wl took 0.306 pC a
read against 0.120 pC before. A read draws 2.54 pC against 2.57 pC, and a write 2.42 pC against
2.40 pC (`make charge`, tt, extracted slice, commits c9f5d02 and 4d941ba). The power bench reads
49.5 uA at tt against 49.6 uA before (`signoff sim signoff/bidrow.toml power --corner tt`, extracted
slice, same commits). Most of RBLB's new load is the kill NMOS of the 15 rows that are not read,
so the 40 uA target stays open.

The function bench reads all 512 bits at tt and at sf_cold (`signoff sim signoff/bidrow.toml
function`, extracted slice, commit 4d941ba, 893 and 1010 s of analysis), and the write_margin
bench flips the cell twice in each of 30 samples at fs_hot. The standby, sleep_release and model
benches were not run on this design.

The planted SAE fault (se_delay fed from the dummy wordline) is no longer caught by the latch_diff
row. With the fault applied, the latch nodes still hold 119 to 134 mV at ff_hot and 129 to 146 mV
at fs_hot at SAE (`signoff sim signoff/bidrow.toml access`, extracted slice, commit 4d941ba with
the patch), because se_delay's two new stages put SAE near the wordline's close even when it
starts from the dummy wordline. The other three corners and the model row's copy of the fault
were not run. Moving the two waiting stages out of se_delay, onto a delayed copy of RBLB in
dummy_wl that feeds se_delay while the undelayed RBLB drives the kill, would restore the fault's
early SAE. That changes dummy_wl's ports, its instance in the model's timing deck and the test
that checks it, and was not done.

## Charge a cycle with the wiring estimate

With the periphery's wiring in, the average current stood at 50.9 uA, so every cut had to come
before the 40 uA target could even be approached. The levers were taken in the order of the split:
the flop clocks and ctrl's clocked switching first (clock and control charge, above), then the
bitline restore of a read, first with a kill on every wordline driver (the read wordline ended
from the replica, above) and then with the kill on the four predecode lines (the read wordline
ended from the predecode lines, below), each in its own attempt with its split recorded there. The
table puts the designs side by side, read and write in pC, from `make charge` (tt, extracted
slice) at each commit.

| Block | Supply | No wiring (c9f5d02) | Wiring (c99a231) | Kill on every driver (39bb6c9) | Kill on the predecode lines (16044be) |
|---|---|---|---|---|---|
| dff (14) | VDDP | 0.174 / 0.254 | 0.191 / 0.275 | 0.098 / 0.334 | 0.098 / 0.334 |
| ckgate | VDDP | | | 0.012 / 0.110 | 0.012 / 0.110 |
| ctrl | VDDP | 0.363 / 0.508 | 0.410 / 0.555 | 0.293 / 0.441 | 0.293 / 0.443 |
| ctrl | VDD | 0.112 / 0.249 | 0.104 / 0.228 | 0.098 / 0.220 | 0.098 / 0.220 |
| dummy_wl | VDDP and VDD | 0.162 / 0.090 | 0.164 / 0.090 | 0.375 / 0.113 | 0.233 / 0.115 |
| se_delay | VDDP | 0.275 / 0 | 0.268 / 0 | 0.261 / 0 | 0.265 / 0 |
| rowdec | VDDP and VDD | 0.139 / 0.197 | 0.141 / 0.201 | 0.182 / 0.204 | 0.161 / 0.218 |
| array16x16 | VDD | 0 / 0.038 | 0 / 0.038 | 0 / 0.038 | 0 / 0.039 |
| col_slice (8) | VDDP | 0.346 / 0.355 | 0.348 / 0.354 | 0.298 / 0.394 | 0.304 / 0.379 |
| col_slice (8) | VDD | 0.718 / 0.705 | 0.727 / 0.709 | 0.492 / 0.694 | 0.483 / 0.689 |
| dout (8) | VDD | 0.284 / 0 | 0.301 / 0 | 0.295 / 0 | 0.295 / 0 |
| total | | 2.565 / 2.398 | 2.646 / 2.453 | 2.397 / 2.552 | 2.235 / 2.549 |
| power bench at tt | | 49.6 uA | 50.9 uA | 49.5 uA | 47.8 uA |

The power bench figures are from the sign-off run of c9f5d02 and from `signoff sim
signoff/bidrow.toml power --corner tt` at the other commits. The pgate row and the small VDD
branches of the flops and the clock gate are left out of the table. The read-write pair moved
about 0.08 pC from the read column to the write column with the clock gate, because the data flops
now take a new word on the write edge (clock and control charge, above), so compare the totals
through the power bench.

The bitline restore of a read fell by 0.244 pC, ctrl, the flops and the clock gate gave 0.08 pC a
cycle between them, and the kill on the predecode lines costs 0.09 pC a read in dummy_wl and the
row decoder where the kill on every driver cost 0.25 pC. The design meets the specification's 50 uA with
2.2 uA to spare, and the 40 uA target stays open. What is left is mostly load: Q and its pin load
(about 0.11 pC when four outputs rise), the latch nodes that one side of every sense amplifier
discharges and the precharge restores, SAE's 90 fF, the wordline's 70 fF, and on a write the eight
written columns taken to 0 V and the eight half-selected columns, which discharge fully within the
1.45 ns write pulse at tt. The lever not yet tried is a write timer that ends the pulse from a
replica write, which would stop the half-selected columns early.

The margin rests on the wire estimate. With every estimated wire at 0.2 fF/um in place of
0.1 fF/um, which a neighbour at minimum spacing gives and which the drawn slice's control lines
exceed, the power bench reads 49.5 uA with the undrawn blocks' own wiring doubled and 51.4 uA with
the top-level routes doubled as well (copies of commit 16044be, `signoff sim signoff/bidrow.toml
power --corner tt`).

## The read wordline ended from the predecode lines

RBLB now ends a read at the four A2:A1 predecode lines instead of at the sixteen wordline drivers.
A 2 um NMOS on each line, gated by KILL, pulls the selected line down, and a 4 um header on the
supply of the four line inverters lets go of it, because one line at most is high on a read. The
selected driver's NAND then rises and the driver's own 2.5 um NMOS pulls the wordline down. The
per-driver kill NMOS and the drivers' VWL header are gone, so wldrv lost its KILL and VWL ports. The
predecoder is still one subcircuit for both pairs. Its new KILL port is tied low on A4:A3, which
keeps that header on and those lines static. Writes are unchanged, because the replica's
pull-downs sit on WEQB and KILL stays low on a write.

RBLB's load fell from about 70 um of gate to about 18 um (four kills, the header, the predecode
copy's kill and the RBLD stage), and its wire now ends at the A2:A1 predecoder. Its driver in
dummy_wl shrank from 10/1 um to 3/0.42 um, which also takes about 7 um of gate off the replica
bitline.

The close is one gate later, 0.18 to 0.21 ns after RBLB rises against about 0.1 ns before, and the
extra gate is a PMOS pull-up (the NAND's PA input), which is slowest at sf_cold, where the cell
current is highest. Three tries were recorded. All three are from `signoff sim
signoff/bidrow.toml access --corner C -j 1` with the extracted slice, as the range over the six
reads, and the third is commit 7a02524.

| Try | Change | Bitline at SAE (mV) | Latch nodes at SAE (mV) |
|---|---|---|---|
| 1 | kill on the predecode lines, RBLB driver 3/0.42 um, 3 replica cells | 300 to 588 | 222 to 301 |
| 2 | NAND's PA PMOS in wldrv 1.5 to 3 um, 4 replica cells | 166 to 235 | 129 to 158 |
| 3 | NAND's PA PMOS 3 um, 3 replica cells | 227 to 299 | 167 to 217 |

Try 1 left sf_cold at 546 to 588 mV and tt, ss_cold and ff_hot between 403 and 466 mV, over the
400 mV bound, while fs_hot held 300 to 313 mV. At sf_cold the wordline fell 0.16 ns after the
predecode line, because the driver's NAND rose through its 1.5 um PMOS (access deck cut to its
first two reads and run directly with ngspice on that netlist). Try 2 doubled that PMOS
and added a fourth replica cell. The row then closed too early, and sf_cold, fs_hot and ss_cold
fell under the 200 mV floor. Try 3 keeps the wider PMOS with three cells, which brings the spread
over the corners from 288 mV (try 1) to 72 mV. The wider PMOS also loads the rising predecode line
and delays the wordline's rise by about 80 ps at sf_cold, while the replica, which opens from the
predecode copy, keeps its timing, so the on-time is shorter at that corner. RBLD's two stages
were left as they were, and SAE fires 0.11 to 0.26 ns after the wordline's fall
(sf_cold and fs_hot, from the access deck cut to its first two reads and run directly with ngspice
on commit 7a02524).

The table gives each corner before (commit 39bb6c9) and after (commit 7a02524), from the same
command with the extracted slice, as the range over the six reads.

| Corner | Bitline at SAE, before (mV) | Bitline at SAE, after (mV) | Latch nodes, before (mV) | Latch nodes, after (mV) | Access time, before (ns) | Access time, after (ns) |
|---|---|---|---|---|---|---|
| tt | 289 to 299 | 277 to 290 | 245 to 261 | 192 to 204 | 1.92 to 1.95 | 1.88 to 1.90 |
| ss_cold | 291 to 308 | 258 to 283 | 259 to 277 | 202 to 217 | 3.00 to 3.04 | 2.94 to 2.99 |
| ff_hot | 286 to 295 | 290 to 299 | 223 to 235 | 167 to 177 | 1.44 to 1.45 | 1.40 to 1.42 |
| sf_cold | 290 to 304 | 260 to 275 | 244 to 260 | 195 to 208 | 2.59 to 2.60 | 2.55 to 2.56 |
| fs_hot | 240 to 249 | 227 to 235 | 216 to 230 | 170 to 181 | 2.42 to 2.47 | 2.36 to 2.41 |

The latch nodes now hold 167 mV or more, against 216 mV before, because SAE comes sooner after the
close. The access time fell by 0.03 to 0.06 ns and is 2.99 ns at ss_cold.

A read draws 2.24 pC against 2.40 pC, and a write 2.55 pC as before (`make charge`, tt, extracted
slice, commits 39bb6c9 and 7a02524). The split, read and write in pC, is below. The power bench
reads 47.8 uA at tt against 49.5 uA (`signoff sim signoff/bidrow.toml power --corner tt -j 1`,
extracted slice, same commits).

| Block | Supply | Kill on the drivers (39bb6c9) | Kill on the predecode lines (7a02524) |
|---|---|---|---|
| dff (14) | VDDP | 0.0975 / 0.334 | 0.0975 / 0.334 |
| ckgate | VDDP | 0.0124 / 0.110 | 0.0124 / 0.110 |
| ctrl | VDDP | 0.293 / 0.441 | 0.293 / 0.443 |
| ctrl | VDD | 0.0984 / 0.220 | 0.0983 / 0.220 |
| dummy_wl | VDDP and VDD | 0.375 / 0.113 | 0.233 / 0.115 |
| se_delay | VDDP | 0.261 / 0 | 0.264 / 0 |
| rowdec | VDDP and VDD | 0.182 / 0.204 | 0.161 / 0.218 |
| array16x16 | VDD | 0 / 0.0384 | 0 / 0.0387 |
| col_slice (8) | VDDP | 0.298 / 0.394 | 0.304 / 0.379 |
| col_slice (8) | VDD | 0.492 / 0.694 | 0.483 / 0.689 |
| dout (8) | VDD | 0.295 / 0 | 0.295 / 0 |
| total | | 2.40 / 2.55 | 2.24 / 2.55 |
| power bench at tt | | 49.5 uA | 47.8 uA |

dummy_wl gave 0.142 pC a read, as RBLB's driver and load shrank, and the row decoder 0.021 pC. The
wider NAND PMOS costs the row decoder 0.014 pC on a write, where the predecode line still rises.
The pgate row and the small VDD branches of the flops and the clock gate are left out, as in the
table above. The 40 uA target stays open.

The function bench reads all 512 bits at sf_cold (`signoff sim signoff/bidrow.toml function
--corner sf_cold -j 1`, extracted slice, commit 7a02524, 949 s of analysis). The model bench at
fs_hot puts the model's bitline differential 0.649 % from the transistor read (`signoff sim
signoff/bidrow.toml model --corner fs_hot -j 1`, model against the extracted slice, commit
f1d61a5). With the planted SAE fault applied, the latch nodes hold 2.65 to 6.99 mV at ff_hot and
8.60 to 11.5 mV at fs_hot (access bench, extracted slice, commit f1d61a5 with the patch), so the
latch_diff row still catches it. The function bench at the other corners, the power bench at the
other corners, the standby, sleep_release and write_margin benches, the model at the other corners
and the fault at the other three corners were not run on this design.

## The model's timing bench stalled at its start

The first fresh-clone sign-off run of the read path with the predecode kill (commit 16044be)
stopped the model bench at tt: its timing bench started with uic, so the flops' and the decoder's
nodes began at 0 V under a full VDDP, and the time step fell to 1e-23 s in the first 0.1 ps. The
same deck without uic, from its operating point with the cycle latch, precharged bitlines, latch
nodes and the read row's cells held by .ic, ran in 10 s of analysis. The timing bench now starts
that way, as the column bench already did, and the model reads 0.196 to 2.75 % from the
transistors at the five corners (`signoff sim signoff/bidrow.toml model`, commit 7303e93).

## The SAE fault breaks the read outright

With SAE fired from the dummy wordline, the sense amplifier now fires before the cell has moved
the latch nodes at all (2.67 to 8.88 mV at tt, ff_hot and fs_hot, sign-off run of 7303e93), so at
ss_cold and sf_cold it resolves the wrong way and Q never switches. The access post then stops on
the missing Q edge, the latch row has no value at those corners, and signoff does not count the
catch. The fault stays in `signoff/pending` until the post reports a missing Q edge as a lower
bound on the access time and still prints the latch figures.

## The guard ring's tap ended flush with its implant

The sense amplifier's guard ring drew its p+ tap out to both sides of the column slice, where its
psdm also ends, so psdm enclosed the tap by 0 um against psd.5a's 0.125 um. Neither the kit's
KLayout deck nor Magic's full rules check that enclosure, so the slice's DRC passed. The tap now
stops 0.125 um in from each side (`EDGE` in the layout script), and the ring's side implant widens
by as much, so each slice closes its own ring and the psdm stays continuous from slice to slice.
A test measures every implant's enclosure of diffusion and tap in the drawn slice.
