Design review
=============

Bidrow's plan was reviewed before design work by reviewers who had only the specification and the
plan. They worked concrete cases through it and reported the faults that they could show. A second
reading of the plan and the specification added three cases (S1 to S3), each tried here with the
shortest simulation that shows it. The changes made to the plan while the first circuit was built
(well-tie ports, the cycle latch in ctrl, the clocked flop input, the bench start in sleep, the
larger read current, the pin setup and hold limits) were reviewed the same way, by a reviewer who
had only the specification, the plan and the list of changes (D1 to D7). The table gives each
failing case, how serious it is, what was done, and the test or run that covers it. A row that names
a bench means that bench in ``signoff run signoff/bidrow.toml``, at the corners its rows give. The figures in
the failing cases of R1 to R13 and D1 to D7 are the reviewers' hand estimates, not simulations;
the figures of this design in the other columns come from the schematic benches named beside
them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - With transparent input latches, the end of a write races the next address. A0 can move the
       mux to the other word of the still open row, which is then written, and precharge can turn
       on against the write drivers.
     - serious
     - Edge-triggered input flops (dff). The wordline pulse is self-timed from the rising clock
       edge, WEI is gated by it, and PCB falls only once the dummy wordline is low (ctrl).
     - function bench: the checkerboard fill writes both words of each row back to back.
   * - R2
     - At wake, clamps, isolation and mux release on the same edge that turns the header on.
       Wordlines follow VDDP up while both bitlines sit low, so cells flip, and dout changes Q.
     - serious
     - Mux gates held off and PCB held high by always-on gates in sleep. PCB falls with SLP at
       wake, so the bitlines are restored from VDD. SLPL, an always-on delay after SLEEP falls,
       releases the clamps, the mux hold, dout's isolation and ctrl's reset.
     - function and standby benches: wake from a settled sleep and read back;
       standby_retention row.
   * - R3
     - Sleep is measured before it settles. VDDP and the floating bitlines discharge by leakage
       only, so an early window reads low and the wake from a collapsed rail is never tried.
     - serious
     - The function and standby benches start in sleep with the array preset, from the
       collapsed rail: cells, output latches and the always-on sleep nodes are given and the
       rest of the macro starts at 0 V (an operating point in sleep with a preset did not
       converge in reasonable time, see the design notes). The standby bench sleeps 40 us and
       takes the current over two successive 10 us windows, which must agree within 2 %.
     - standby_settle, standby_retention and function_unique rows.
   * - R4
     - A count of correct read bits passes with 256 wrong bits when a pattern is read more than
       once.
     - serious
     - bits_ok counts each of the 512 (pattern, word, bit) places once, and only when every read
       of it is right.
     - tests/test_bits.py: one wrong bit in one read gives 511, also when the pattern is read
       twice.
   * - R5
     - The checkerboard is words 0x00 and 0xFF set by row and A0, so a stuck A2 to A4 or crossed
       data lanes still give 512.
     - serious
     - The array is preset to the word-unique pattern D = {~A[2:0], A} and read back after the
       wake.
     - function_unique row at every corner.
   * - R6
     - A minimum pass gate gives 40 to 65 uA of read current, so the 150 to 400 mV window passes
       in about 100 ps, while se_delay must also track the decode and the wordline ramp.
     - serious
     - Pass gate and pull-down at 0.5 um. SAE starts from the far end of a dummy wordline
       (dummy_wl, se_delay), so the chain times the develop alone. The read current stays at
       35 to 83 uA over the corners, above the plan's 10 to 20 uA, so only the lower edge of the
       window is held (snm bench, 30 samples a corner, schematic; see the design notes).
     - access bench: bl_diff and access_time rows at every corner.
   * - R7
     - The model credits charge that the cell never removes on the wordline ramp, and takes the
       read current at full VDD.
     - serious
     - The model's t_eff integrates the cell current from the real wordline edge of a wldrv on
       VDDP. The model is not built yet.
     - model_bl_diff row, pending.
   * - R8
     - The lowest of 30 read SNM samples lies 60 to 100 mV below nominal, so a 170 mV nominal
       target gives 70 to 110 mV.
     - serious
     - The lowest of 30 samples is the design target, with pass gate and pull-down at 0.5 um.
     - snm bench, 30 samples at every corner (read_snm row).
   * - R9
     - The standby split leaves out the bitlines, fed by the off precharge PMOS into cells
       storing 0.
     - minor
     - Bitline term kept in the budget; both mux gates off in sleep.
     - standby_current row.
   * - R10
     - The whole-macro read run three times a corner costs more CPU time than CI has.
     - serious
     - access presets the array and reads six times. Only function writes the array. Each
       bench's CPU time is recorded.
     - CPU time table in the README.
   * - R11
     - The bench's own input buffers and Q loads on VDD add to the macro's current.
     - minor
     - Bench cells run from a supply of their own at the corner's voltage.
     - benches/harness.inc, used by the function, access, standby and power benches.
   * - R12
     - The se_delay fault may not fail bl_diff.
     - minor
     - The planted slip takes SAE from the chain's midpoint and must fall below 100 mV at
       sf_cold. The fault is not built yet.
     - pending.
   * - R13
     - A claimed lock failure of the slice's own configuration.
     - rejected
     - Not a fault of the plan.
     - none needed.
   * - S1
     - No bench writes a cell with mismatch, though the long pass gate is weak. If the pull-up
       wins, a bit can never be written, and every row still passes.
     - serious
     - A block bench writes one sram6t through colmux and wdrv with a 1 ns write pulse, both
       values, from the opposite state. Every one of 30 samples flips at every corner
       (write_margin bench in the CI run).
       In this kit fs is the slow NMOS and fast PMOS corner, so fs_hot is the harder write
       corner.
     - write_margin row, 30 samples at every corner.
   * - S2
     - Only 0x00 and 0xFF are ever written, so swapped or shared data inputs pass every row.
     - serious
     - The function bench also writes 0x55, 0x33 and 0x0F through the D pins to three rows and
       reads them back.
     - function_data row at every corner.
   * - S3
     - The input hold time at the pins is neither budgeted nor tested, and the BIST changes its
       outputs one flop delay after the same clock edge.
     - serious
     - The pins have a setup limit of 1.0 ns and a hold limit of 0.5 ns. The function bench
       applies each input exactly at those limits and drives its complement outside them. The
       BIST flow must take the hold figure as a minimum output delay. The BIST is not built yet.
     - function bench at every corner; BIST flow pending.
   * - D1
     - PCB as described to the reviewer (the complement of SLP, cycle latch or DWL) turns
       precharge on during the wordline pulse and in sleep.
     - rejected
     - The description was wrong, not the circuit: ctrl builds PCB = SLP or cycle latch or DWL
       (a NOR3 with SLP's PMOS next to VDD, then an inverter, both on VDD).
     - function bench: every read and write at every corner.
   * - D2
     - The standby bitlines start at 0 V and charge through the off precharge PMOS, which could
       make the two windows differ, or agree while still moving.
     - minor
     - Already handled: at ff_hot the bitlines reach 1.97 V by 30 us (a 50 us sleep of the
       standby deck), and the windows (20 to 30 and 30 to 40 us) agree within 0.013 % (standby
       bench in the CI run).
     - standby_settle row.
   * - D3
     - With SAE 0.4 to 0.7 ns after the wordline, taking SAE from the chain's midpoint still
       leaves about 200 mV at sf_cold (the reviewer's hand estimate, not simulated), so the
       planned fault would not fail bl_diff.
     - serious
     - Still open. The read wordline must end close to SED, which brings the bitline swing back
       towards the plan's window, before the fault is built.
     - signoff/pending (fault_sae_tap, bitline_swing).
   * - D4
     - At a bitline swing of 1.5 V the pass gate leaves saturation, so a constant-current model
       can miss the transistors by more than 15 % (a square-law hand estimate of 8 to 18 %, not
       simulated).
     - minor
     - Still open, with the model. The same swing fix, or a read current taken against the
       bitline voltage, removes it.
     - model_bl_diff row, pending.
   * - D5
     - A flop of the BIST launching on the same clock edge changes its outputs 0.2 to 0.35 ns
       after the edge (the reviewer's estimate for kit flops, not simulated), inside the pins'
       0.5 ns hold limit.
     - minor
     - The BIST flow must carry the 0.5 ns hold as a minimum output delay, or launch on the
       falling edge. The BIST is not built yet.
     - signoff/pending (bist_flow).
   * - D6
     - The shortest write pulse is at the fast corner when cold (1.98 V, -40 C), not at
       ff_hot, and the write bench only checks flip or no flip.
     - minor
     - Still open. The write pulse is to be measured at that crossing and the flip time printed
       against half the pulse.
     - signoff/pending (write_pulse_crossing).
   * - D7
     - The average current of 49.0 uA at tt (power bench before the write timer was gated,
       schematic) left 1 uA of margin, which extraction of the slice can take away.
     - serious
     - The write timer is now gated by WE, so it no longer toggles on reads (48.2 uA, power
       bench in the CI run). The larger saving, a smaller read swing, stays open with D3.
     - power bench; signoff/pending (bitline_swing).
