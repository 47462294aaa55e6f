# Design notes

Each entry is a failure met while the macro was brought up, with its cause and its fix. Figures
come from schematic simulations with the kit's models.

## Data pins charged the gated rail in sleep

The first sleep operating point had VDDP at 1.2 V with the header off, and the macro drew 1.7 mA.
The input flop's master stage was a transmission gate from the D pin. A pin driven high in sleep
passed through it and through the master's feedback gate into the PMOS of the feedback inverter,
whose source is VDDP, and so charged the rail. The master input is now a clocked inverter, so a pin
only ever reaches a gate.

## The array preset was lost in the sleep operating point

With the word-unique pattern given by `.nodeset`, direct Newton iteration failed in sleep, and
ngspice fell back to gmin stepping, which drops the node sets. Every cell settled at its metastable
point (0.74 V on both nodes at tt), which also drew the 1.7 mA above. Holding the cells with `.ic`
instead kept the pattern, but gmin stepping then ran for more than 15 minutes without finishing
(one thread, tt), while the same operating point without a preset took 20 s and the awake one
12 s.

The function and standby benches therefore start the transient with `uic` from a preset sleep
state: every cell, each output latch, and the always-on sleep nodes (SLP, SLPL, PCB, the selects)
are given by `.ic`, and the rest of the macro starts at 0 V. This is the collapsed rail of a long
sleep. VDDP is kicked to about 0.5 V through the header's gate capacitance in the first time step
and then follows its leakage. The wake that follows is the harder case for the cells, because the
bitlines start near 0 V. The standby bench stays asleep long enough for two successive current
windows to agree within 2 %.

## The start pulse did not set the cycle latch

The first whole-macro read at tt never raised a wordline. The edge pulse that sets the cycle latch
came from three unloaded inverters and reached only 0.72 V for about 50 ps. It is now five stages
with gate loads, about 0.3 ns wide, and the cycle latch sets at every edge.

## The first read after a wake was lost at the slow and skew corners

The first whole-macro run read every word right at tt and ff_hot, but at fs_hot the first read
after each wake left Q unchanged (bits_ok 507, unique_ok 253). SLPL, which holds ctrl in reset
and isolates the output latches, fell 21 to 23 ns after SLEEP at ss_cold, sf_cold and fs_hot,
after the first clock edge at 20 ns. The gate loads of the always-on delay chain were cut from
2/2 to 0.5/2, which gives 6.4 ns at ff_hot and 11.8 ns at ss_cold (sleep_release bench). The
wake and bitline restore take about 3 ns, so the lower edge still holds. The sleep_release row
now keeps the delay under 15 ns at every corner.

## Read current above the planned window

The plan asked for 10 to 20 uA of read current at sf_cold, to slow the bitline. With the pass gate
at 0.42/0.5 and the pull-down at 0.84/0.5 the cell gives 35 to 83 uA across the corners (lowest of
30 samples at fs_hot, highest at ff_hot). A longer pass gate would cost write margin and area for
little gain: 0.42/1.0 still gives about 45 uA at sf_cold. The lower edge of the bitline window is
what the bl_diff row binds, and it is held by SAE timing from the dummy wordline, so the larger
swing at the fast corners is accepted. It costs bitline power, which the power bench measures.

## Skew corners of this kit

In the kit's models the fs corner raises the NMOS threshold and lowers the PMOS one, so fs is the
slow-NMOS, fast-PMOS corner. The hardest write corner is therefore fs_hot, not sf_cold, and the
lowest read SNM is at sf_cold. The write_margin row runs at every corner, which covers both.
