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
       converge in reasonable time, see the design notes). The standby bench now starts from the
       DC operating point in sleep with the preset held, so VDDP and the bitlines start at their
       leakage balance (G5 below).
     - standby_retention and function_unique rows; the standby bench refuses a run whose sleep
       state is not a DC solution (tests/test_post.py).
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
       bench in the CI run). The standby bench now starts at the bitlines' DC balance (G5 below).
     - standby bench from its DC operating point.
   * - D3
     - With SAE 0.4 to 0.7 ns after the wordline, taking SAE from the chain's midpoint still leaves
       about 200 mV at sf_cold (the reviewer's hand estimate, not simulated), so the planned fault
       would not fail bl_diff.
     - serious
     - SAE now comes from a replica bitline and the read wordline ends from it (V1). The planted
       slip starts se_delay from the dummy wordline instead of the replica: the bitline keeps 126 to
       522 mV, so bl_diff still passes, but the latch nodes fall to 30 to 68 mV at fs_hot, ss_cold,
       tt and ff_hot (access bench with the patch, extracted slice), which fails the latch_diff row.
     - sae_from_dummy_wordline fault in signoff run signoff/bidrow.toml.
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
     - The shortest write pulse is at the fast corner when cold (1.98 V, -40 C), not at ff_hot, and
       the write bench only checks flip or no flip.
     - minor
     - Measured there (make crossings, schematic): WEI is 0.97 ns wide and high together with the
       wordline for 0.83 ns, and the cell flips 0.34 ns after WEI rises, 34.5 % of the pulse. The
       write margin bench now writes in a 0.83 ns pulse at every corner.
     - make crossings (doc/crossings.md); write_margin row at every corner.
   * - D7
     - The average current of 49.0 uA at tt (power bench before the write timer was gated,
       schematic) left 1 uA of margin, which extraction of the slice can take away.
     - serious
     - The write timer is gated by WE, the read swing was cut by the replica timing, the flops share
       their clock phases and the dummy path is half size (design notes, charge a cycle). The 40 uA
       target on the extracted macro is not met yet.
     - power bench (avg_current row); make charge; signoff/pending (power_margin).

The landed first cut was then read block by block, with three short simulations of its own (the
access bench at tt with more nodes saved, single devices at ff_hot for leakage, and a fresh-clone
CI run). Its findings V1 to V5 and one more reviewer's cases on those changes, W1 to W4, are
below. The figures in their failing cases are from those reviews. The columns on the right give
what was done here and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - V1
     - The read timing does not track the cell: at tt SAE fires 0.36 ns after the wordline with 0.82
       V on the bitline, the wordline falls 0.75 ns later, every bitline of the row reaches 0 V, and
       the swing at SAE is 553 to 1146 mV over the corners.
     - serious
     - SAE from a replica bitline of 8 cells, wordline ended from the replica. The swing at SAE is
       now 350 to 891 mV and the low bitline stops at 0.28 to 0.95 V (access bench, extracted slice,
       table in the design notes). The plan's 150 to 400 mV window is not reached, because three
       gates follow the replica and the latch nodes need the swing (W2).
     - access bench at every corner (bl_diff, latch_diff); signoff/pending (bitline_swing).
   * - V2
     - The average current of 48.2 uA at tt leaves no room for the extracted slice's wiring.
     - serious
     - Charge split by block (make charge) and cut in three attempts (design notes). The target of
       40 uA on the extracted macro is not met.
     - power bench; make charge; signoff/pending (power_margin).
   * - V3
     - The 60 um header and the always-on PMOS at l=0.15 carry the 1.19 uA of standby, not the
       array.
     - serious
     - The output latches carried most of it (851 of 1185 nA, standby split). Header and every
       always-on PMOS that is off in sleep are now pfet_01v8_hvt: 29.4 nA at ff_hot.
     - standby bench (standby_current and its stretch row); make standby-split.
   * - V4
     - The function bench takes 27 to 40 CPU-minutes a corner and leaves no CI room for the rest.
     - serious
     - Steps of up to 2 ns between cycles in the function, access and power benches, and the access
       and power benches start from their presets with uic. The project's own patterns (the
       word-unique preset read after a wake, and the data words) moved to a patterns bench that
       runs beside the function bench. The function bench is still the longest run (README CPU
       table).
     - README CPU table.
   * - V5
     - The offset bench's common mode sits 50 mV under VDD while the latch nodes sit far lower at
       SAE.
     - minor
     - The latch nodes sit 0.08 to 0.38 V under the supply at SAE (access bench, extracted slice);
       the offset bench now steps its inputs down 0.2 V.
     - sa_offset row in both configurations.
   * - W1
     - A fixed tail after the replica spends the window, and a tap one stage early cannot fail
       bl_diff.
     - serious
     - The tail was measured at every corner (0.16 to 0.26 ns from the replica's crossing to SAE in
       the first try) and is the reason the window is missed. The planted slip starts SAE from the
       dummy wordline and is caught by the latch_diff row.
     - access bench; sae_from_dummy_wordline fault.
   * - W2
     - The latch nodes trail the bitline, so bl_diff can pass while the latch sees a few tens of mV.
     - serious
     - Project row latch_diff, at least 72 mV at every corner: 148 to 257 mV now (access bench,
       extracted slice). The model's two-node bitline is not built yet.
     - latch_diff row; model_bl_diff row, pending.
   * - W3
     - Moving the project's patterns to a bench of their own does not cut the CPU time.
     - serious
     - Not done, for that reason. The function bench keeps every pattern, and the idle steps were
       cut instead (V4).
     - README CPU table.
   * - W4
     - The far cells go on pulling for one driver delay after SAE ends the wordline.
     - minor
     - Counted in the window: the wordline falls 0.16 to 0.29 ns after SAE, and the low bitline
       stops well above 0 V.
     - access bench (timing in the post log).

The changes of this round (the replica timing, the wordline ended from it, the write timer from
the dummy wordline, shared clock phases, the latch-node row, high-threshold always-on devices, the
drawn slice in the macro benches) were given to one more reviewer, with only the specification,
the plan and the list of changes. It worked cases by hand and ran nothing. The figures in the
failing cases are its estimates.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - X1
     - With uic every node outside the preset starts at 0 V, so the access bench's cycle latch,
       flops and output latches power up unknown, and a spurious write could change the preset
       before the first read.
     - serious
     - Not changed. The access bench reads the far row six times and its post-processing fails
       unless Q takes the preset's value on every read, so a start-up write into the read bits would
       fail the run, and the first clock edge comes 10 ns after the rails are up. The function and
       standby benches start in sleep with the always-on nodes preset, as before.
     - access bench at every corner (every read checked against the preset).
   * - X2
     - The pins' 0.5 ns hold is longer than the clock-to-Q of a kit flop in the BIST launching on
       the same edge (0.17 to 0.22 ns at the fast corner), so the BIST would break the macro's hold.
     - serious
     - The BIST launches A, D, WE and SLEEP from flops on the falling edge of CLK, so they change
       10 ns after the rising edge, and its flow carries the 0.5 ns hold as a -0.5 ns minimum output
       delay.
     - bist_flow (hold slack rows).
   * - X3
     - The three gates after the replica set most of the swing, so the spread over the corners stays
       wide (2.4 to 1).
     - minor
     - Agreed, measured (design notes). A single stage from the replica to SAE would leave no place
       for the inverter-chain sense-enable delay and for the planted slip; not done.
     - access bench; signoff/pending (bitline_swing).
   * - X4
     - The average current of 45 uA leaves 1 to 3 uA once the slice is extracted; half of each
       read's swing comes after SAE.
     - minor
     - Partly: the macro with the extracted slice reads 48.4 uA at tt (power bench, sign-off run of
       commit 37b0f4e), inside the 50 uA limit. Ending the wordline from RBLB at the wordline driver
       was not tried.
     - power bench; signoff/pending (power_margin).
   * - X5
     - The write margin bench scores flip or no flip over the whole 0.83 ns overlap, not a flip
       within half of it.
     - minor
     - The crossing run prints the flip time: 0.34 ns after WEI rises at fast, 1.98 V, -40 C, 34.5 %
       of the pulse (make crossings, schematic, nominal device).
     - make crossings (doc/crossings.md).

The March C- BIST, its behavioural memory, its bench and its flow were then given to one more
reviewer, with only the specification, the plan and the changes. It ran the bench and the flow on
variants of its own in a scratch copy, and the findings it marks as run were confirmed that way.
Each fix was then checked with the same variant (bist bench by hand in scratch copies, and
``signoff sim signoff/bidrow.toml bist_flow``).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - Y1
     - Element 5 run upward passed the bench: its falling coupling faults sat in bits that elements
       2 to 4 already catch at the same address.
     - serious
     - The bench checks every launched WE, A and D against a reference list of the 1,280 March C-
       operations, and two bit-7 coupling cases depend on element 5's order. The upward variant now
       gives 38 failures.
     - bist bench; the planted fault (element 4 upward).
   * - Y2
     - Dropping element 6 passed the bench, because only the writes were counted.
     - serious
     - The bench checks 1,283 cycles, 640 reads and 640 writes a test, and a bit-7 case that only
       element 6 finds.
     - bist bench.
   * - Y3
     - An unknown Q never set fail in RTL (an ``if`` on an unknown comparison is not taken), while
       the routed gates gave fail unknown.
     - serious
     - fail is written as a data expression, so an unknown propagates in RTL as in gates. The bench
       counts an unknown Q at a compare, and the model treats an unknown D on a write as a
       violation. The unknown-output check runs on every edge after reset.
     - bist bench (no-word case expects fail unknown), bist_reset.
   * - Y4
     - The model could not inject state coupling or an address that reaches no word.
     - minor
     - Both added, with their first failing addresses worked out from the March sequence.
     - bist bench.
   * - Y5
     - Each process was timed at one temperature. Hold at ff, 100 C is worse than at -40 C.
     - minor
     - The flow times all four Liberty files and reports the worst of each process's two
       temperatures.
     - bist_flow.
   * - Y6
     - The reset test sampled 1 ns after reset, before the routed reset tree settles, and released
       reset on the falling edge that clocks the launch flops.
     - note
     - Outputs are sampled 5 ns after reset, which is applied and released 2 ns after a rising edge.
     - bist_reset.
   * - Y7
     - A start held high restarted the BIST one cycle after done, so the verdict lasted 20 ns.
     - note
     - The BIST starts on a rising edge of start.
     - bist bench (start held for 50 cycles after done).
   * - Y8
     - The report parser could not tell if the slow and fast Liberty files were swapped.
     - minor
     - Each report names the loaded library with its voltage and temperature, and the parser checks
       them against the corner.
     - tests/test_flow_report.py.

The macro as built (model, BIST, flow, drawn slice, datasheet) was then read block by block by one
reviewer with the whole project, who ran nothing, and its findings were checked against the
files (G1 to G6). One more reviewer, with only the specification and the plan, worked the
model's timing by hand (H3), and the read swing and the charge a cycle (H4, H5). The fixes were
run as named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - G1
     - The model's agreement was met by construction. Its develop window was SAE minus WL of the
       transistor read it was compared with, and a block run's cell current drove its bitline.
       SAE taken from the dummy wordline moved both sides together (266 against 270 mV at tt),
       so no timing slip could fail model_bl_diff.
     - serious
     - The model takes its window from a timing bench of its own and its cell, bitline and
       latch-path terms from column benches fitted over a fixed 0.45 ns after their own
       wordline edge. The transistor read runs only to compare. With the slip applied to a copy,
       the model stays at 481 mV while the transistors fall to 270 mV at tt (78 % off).
     - model_bl_diff at every corner; the fault sae_from_dummy_wordline_model, which must fail
       it.
   * - H3
     - Two separate timing benches, one for the wordline and one for the replica path, would each
       see only part of the VDDP droop and shift a 0.27 ns window by about 10 %.
     - serious
     - One timing bench holds the 14 flops, ctrl, the row decoder with one row's load, and
       dummy_wl with se_delay and SAE's load, on one clock edge and on VDDP through pgate. Its
       window is 0.9 to 1.3 % longer than the transistor read's at the five corners (model bench,
       commit d9f3b44).
     - model_bl_diff at every corner, which prints model_window_ns beside tran_window_ns.
   * - G2
     - The sense amplifier pair's end dummies were separate islands, so the X-side fingers sat
       at the bare ends of the diffusion. The kit's stress model gives them a threshold about
       8 mV above the XB side's, which neither the extracted netlist (no sa, sb) nor a sigma
       statistic shows.
     - serious
     - The pair is one diffusion with two tied-off dummy gates at each end, every device in two
       0.6/0.5 fingers around its own drain, so the X and XB drains are equal. The schematic's
       fingers carry the drawn sa and sb, and a met1 stub on X balances the sense core's wiring.
       The mean offset bench reads -0.65 to -0.83 mV (schematic amplifier with the drawn sa and
       sb, sign-off run of 6f22af1), and the model carries the mean into the read error
       probability. Wider fingers put the average current over its limit (design notes).
     - sa_mean_offset row at every corner (within 4 mV either way); tests/test_layout.py (each
       finger's sa, sb and drain area against the schematic); sa_offset_sigma; the guard ring
       fault in LVS.
   * - G4
     - The offset bench drove PCB, the selects, D, WEI and SLPL from ideal sources, and the
       write margin bench its wordline, WEI, D and PCB.
     - minor
     - Every slice pin is driven by a sky130_fd_sc_hd buffer on a bench supply, chosen for the
       edge of the macro's own driver at that pin, with the other slices' load on shared lines.
       The write bench trims its pulse to 0.83 ns at the cell and prints the overlap it got. The
       old bench's ideal pulse overlapped for 0.78 ns.
     - sa_offset and write_margin at every corner, 30 samples each.
   * - G5
     - standby_settle compared two windows of a bench that starts at its DC balance, so it could
       not fail.
     - minor
     - The row is removed and the bench averages one window, 0.5 to 2.5 us. What can still go
       wrong is a sleep state that is not a DC solution, and the bench's post-processing refuses
       such a run.
     - standby_current and standby_retention at ff_hot; tests/test_post.py (a run without a DC
       operating point fails).
   * - G6
     - The access bench let the time step grow to about 90 ps through each read, so its
       figures were interpolated across the SAE and Q edges, and the README quoted five digits.
     - minor
     - A grid of breakpoints every 20 ps from each clock edge to 3.5 ns after it keeps the step
       at or under 10.5 ps. A 10 ps grid moved no figure of any read by more than 0.3 % at fs_hot
       (design notes). The documents give three digits.
     - access bench at every corner; the design note's two runs.
   * - G3
     - The power row had no room for the periphery's wiring. ctrl, the flops, the predecoder,
       wldrv and dout carried no internal wire load, while the top level loaded the slice
       controls with wire that the drawn slice already holds. The estimate put the average
       current at 50.9 uA against the specification's 50 uA (power bench, commit c99a231).
     - serious
     - Every undrawn periphery block carries its own wire estimate (0.1 fF/um times a length for
       each net), the duplicated slice loads are gone, and the charge was cut (H5). The power bench
       reads 49.5 uA at tt with the wiring in (commit 39bb6c9, extracted slice). The 40 uA target
       is a goal and stays open in signoff/pending with its attempts in the design notes.
     - avg_current at tt; the goal on spec.avg_current; ``make charge`` (design notes, charge a
       cycle with the wiring estimate).
   * - H4
     - A 150 mV bitline floor fails the latch row. With the wordline still open at SAE the latch
       nodes trail the bitline by its slope times about 0.2 ns, so 400 mV at sf_cold (2.7 mV/ps)
       leaves them far under 72 mV.
     - serious
     - The read wordline closes from the replica, and SAE fires two gates after RBLB, once the
       bitline and the latch nodes have shared the charge the cell removed. The replica cells open
       from the predecode copy ahead of the wordline, so the on-time follows the cell current.
       RBLB pulls the four A2:A1 predecode lines down through a shared header. The bitline holds
       227 to 299 mV at SAE over the five corners and the latch nodes 167 to 217 mV (access bench,
       commit 7a02524, extracted slice).
     - access bench at every corner: bl_diff, latch_diff, the goals on spec.bl_diff (at least
       200 mV) and spec.bl_diff_high (at most 400 mV); the SAE fault.
   * - H5
     - The bitline levers alone cannot reach 40 uA, since most of the charge is the periphery's
       fixed switching.
     - serious
     - Levers taken in the order of the measured split, each attempt split by block in the
       design notes: the data flops clocked on writes only, ctrl's start pulse chain and clock
       drivers, the precharge turn-on NMOS, the read wordline's early close, first from every
       driver and then from the four predecode lines. The power bench reads 47.8 uA at tt
       (commit 7a02524) against 50.9 uA with the wiring alone. The goal stays open.
     - ``make charge`` before and after each attempt; the power bench and its goal.

The read path's new timing (the wordline ended from the replica, SAE after the charge has been
shared, the data flops' clock gate, ctrl's new start pulse and the wire estimates) was given to
one more reviewer with only the specification, the plan and a list of the changes, who worked
cases by hand from the kit's model and rule files and ran nothing (K1 to K5). The reviewer had the
first form of the kill, on every wordline driver.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - K1
     - The kill on every driver costs more than it saves. RBLB swings about 100 fF of kill gates
       and header on every read, and the drivers' shared supply line discharges and recharges.
     - serious
     - Measured first: the per-driver kill drew 0.25 pC a read more in dummy_wl and the row
       decoder, against 0.24 pC saved on the bitlines (make charge, commits c99a231 and 39bb6c9).
       The kill moved to the four A2:A1 predecode lines with one 4 um header, RBLB's driver
       shrank to 3/0.42 um, and a read fell from 2.40 to 2.24 pC (commit 7a02524).
     - ``make charge`` and the power bench, design notes.
   * - K2
     - A model timing bench with one driver would see the kill rise faster than in the macro, and
       a cell bench without the header would read the current high.
     - serious
     - None needed: the model's timing bench holds the whole row decoder with the kill path and
       RBLB's wire load from the macro netlist, and its column bench runs the same decoder with
       the kill held off. The model reads 3.54 % (tt) and 2.05 % (fs_hot) from the transistors
       with the per-driver kill (commit 39bb6c9) and 0.649 % at fs_hot with the predecode kill
       (commit f1d61a5).
     - model_bl_diff at every corner.
   * - K3
     - A slip in the SAE taps could no longer fail a row once the kill sets the wordline's
       on-time.
     - serious
     - The wait after RBLB sits in dummy_wl (RBLD), behind the replica, so the planted fault
       (se_delay fed from the dummy wordline) skips both the replica and the wait. With the patch
       the latch nodes hold 40.4 to 52.6 mV (per-driver kill) and 2.65 to 11.5 mV (predecode
       kill) at ff_hot and fs_hot, under the 72 mV row, and the model is 25.0 % off at fs_hot
       with the per-driver kill (access and model benches on a patched copy). In the sign-off run
       of 7303e93 the model fault is caught (99.3 to 187 % off), but the latch fault is not
       counted: at ss_cold and sf_cold the faulty read never switches Q and the access post stops,
       so the row has no value there (signoff/pending).
     - the faults sae_from_dummy_wordline and sae_from_dummy_wordline_model at every corner.
   * - K4
     - 0.1 fF/um is an isolated wire's figure. A neighbour at minimum spacing adds about
       0.09 fF/um, and the drawn slice's control lines extract at 0.2 to 0.3 fF/um.
     - serious
     - Not fixed. The estimate stays at the kit's figure to substrate, rounded up, until the
       periphery is drawn. The power bench reads 47.8 uA with it, 49.5 uA with 0.2 fF/um inside
       the undrawn blocks and 51.4 uA with 0.2 fF/um on every net, top-level routes included
       (`signoff sim signoff/bidrow.toml power --corner tt` on copies of commit 16044be with the
       estimates doubled), so the power row's margin rests on the 40 uA goal, which stays open.
     - the power bench; the goal on spec.avg_current (in signoff/pending).
   * - K5
     - The plan's text still describes the old read timing in places (SAE ending the wordline,
       the replica opened from the dummy wordline's far end, C_BL of 17 to 25 fF with the latch
       side).
     - minor
     - The plan is a shared document that the project does not edit. The README, the datasheet
       and the read path error model describe the read as built, with 17 fF on the bitline and
       24 to 27 fF behind the mux.
     - this table.
   * - K6
     - The average current and the highest bitline differential were stated without their
       conditions: the power bench's one pattern, and reads that follow no write.
     - minor
     - The README and datasheet name both.
     - none; no bench runs either wider case.
   * - K7
     - The guard ring's tap ran out to the column slice's sides, flush with its psdm, so psdm
       enclosed it by 0 um where psd.5a asks 0.125 um. The kit's KLayout deck has no such rule
       and Magic's full rules passed it.
     - serious
     - The ring's tap now stops 0.125 um in from each side, and its psdm widens to enclose it
       inside by 0.125 um. DRC and LVS of the slice pass (``signoff run signoff/col_slice.toml
       --only drc,lvs``).
     - the implant enclosure test in ``tests/test_layout.py``, with its planted ring patch.

The reviewer also found these sound, by hand: a write cannot trip the replica, sleep and wake put
no supply across the kill devices, the wordline cannot reopen after the kill, the clock gate holds
the data flops' slaves, and the new start pulse is wide enough. Left open by the reviewer and not
yet run here: the margin from SAE to the return of precharge, and the shortest SAE after the
wordline's close, at the crossings of supply and temperature (`make crossings`), and the offset
bench's input common mode against the latch nodes' level at SAE, which the reviewer put at 0.1
to 0.15 V under VDD against the bench's 0.2 V.
