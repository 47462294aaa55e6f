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
start near 0 V. The standby bench stays asleep long enough for two successive current windows to
agree within 2 %.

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
loads of the always-on delay chain were cut from 2/2 to 0.5/2, which gives 6.4 ns at ff_hot and 11.8
ns at ss_cold (sleep_release bench). The wake and bitline restore take about 3 ns, so the lower edge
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
30 samples a corner, lowest at fs_hot, highest at ff_hot). A longer pass gate would cost write
margin and area for little gain: 0.42/1.0 still gives about 45 uA at sf_cold. The lower edge of the
bitline window is what the bl_diff row binds, and it is held by SAE timing from the dummy wordline.
The swing is large at every corner, though: 553 mV at fs_hot to 1146 mV at sf_cold (access bench, CI
run of the landed design), because the read wordline stays open until SAE has reset the cycle and
the decode has turned off. It costs average current (48.2 uA at tt against the 50 uA limit, power
bench in the same run) and it must come down before the SAE-tap fault can fail bl_diff, so it stays
open in signoff/pending.

## Skew corners of this kit

In the kit's models the fs corner raises the NMOS threshold by about 27 mV and moves the PMOS
threshold 37 mV towards zero (read from the corner parameter files), so fs is the slow-NMOS,
fast-PMOS corner. The hardest write corner is therefore fs_hot, not sf_cold, and the lowest read SNM
is at sf_cold (306 mV, snm bench, first full sign-off run). The write_margin row runs at every
corner, which covers both.
