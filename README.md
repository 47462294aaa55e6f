# Bidrow

Bidrow is a 32-word by 8-bit synchronous SRAM macro on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to
85 C). It holds the lane and equaliser settings of an optical-link transceiver and sleeps almost
all the time, so it is built for standby current first: a PMOS header gates the periphery rail
VDDP, every n-well stays on VDD, a small always-on domain holds the wordlines low, the bitlines
floating and Q steady, and the cell's pass gate and pull-down are 0.5 um long. The header and every
always-on PMOS that is off in sleep are the kit's high-threshold pfet_01v8_hvt. The circuits are
hand-written SPICE on the kit's nfet_01v8, pfet_01v8 and pfet_01v8_hvt, one block a file in
`spice/`. The column slice is also drawn (`layout/col_slice.py`), and every whole-macro bench
simulates its extracted netlist.

```
 CLK,A,WE --> dff x6 (VDDP) --> ctrl --+-- WLEN --> rowdec: predec2to4 x2 --> wldrv x16 --> WL[15:0]
 D --> dff x8 <-- ckgate (WE) <--------+         +--> dummy_wl: replica bitline --> RBLB --+--> KILL (A2:A1 lines)
                  CKB, CKP <-----------+                                                   +--> RBLD --> se_delay --> SAE
 SLEEP --> pgate: header, SLP, SLPL ---+-- PCB (VDD) ---------> precharge +        array16x16
                                       +-- S0/S1 (VDD, held) -> colmux    | col_slice x8 <- BL/BLB
                                       +-- WEI ---------------> wdrv      |
                                SAE ---------------------------> senseamp -+--> dout (VDD) --> Q[7:0]
```

The array has 16 rows of 16 cells with two words a row. Bit i of word {A[4:1], A0} sits in
column 2i + A0, so one column slice (two precharge units, a 2:1 mux, a write driver and a sense
amplifier) serves one bit, and A0 drives its mux.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | Cycle starts on the rising edge |
| WE | in | 1 writes D, 0 reads onto Q |
| A0 to A4 | in | Word address |
| D0 to D7 | in | Write data |
| Q0 to Q7 | out | Read data, held until the next read and through sleep |
| SLEEP | in | 1 gates the periphery off |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Operation

A, D and WE are captured by edge-triggered flops on the rising edge of CLK. They must be stable
from 1.0 ns before that edge (setup) to 0.5 ns after it (hold), measured at the pins. The cycle is
self-timed from the edge: precharge turns off, and the wordline rises once the decode has
settled. On a read, a half-size copy of the predecode line opens three replica cells onto a
replica bitline just ahead of the wordline. When the replica has fallen past the threshold of its
sense inverter (RBLB), it pulls the A2:A1 predecode lines down, so the wordline falls, and two
gates later SAE fires, once the bitline and the sense amplifier's latch nodes have shared the
charge that the cell removed. So the read wordline's on-time follows the cell current. On a read
that follows no write (the access bench's reads, from a preset array) the sense amplifier sees 227
to 299 mV over the corners. The first read after a write sees more, because the replica trips
later after a write; no bench of the project measures that read. The replica is held off on writes, and a timer started by the dummy wordline
ends the write. Precharge returns once the dummy wordline is low again. The eight data flops are clocked
on write cycles only. The macro runs at 50 MHz at every corner, and CLK's low
phase sets nothing.

SLEEP may rise once a cycle has ended. It turns the header off and holds precharge off and both
mux gates off, so the bitlines float, while SLPL clamps every wordline and isolates the output
latches. After SLEEP falls, precharge restores the bitlines from VDD at once, and SLPL lets go
only after an always-on delay. The first CLK edge may come 20 ns after SLEEP falls.

## Results

Every figure below but the offset sigma comes from the `signoff run signoff/bidrow.toml` of
`.ci/run` on commit 7303e93, in a fresh clone. The whole-macro benches simulate the extracted column slice with the
rest of the macro as schematic, with wire loads estimated from the kit's per-um figures and
junction areas on every device (signoff calls this mix "schematic", because not every block is
drawn). The cell's noise margins and the mean offset come from the schematic, the model from its
own block benches, and the BIST rows from RTL and the flow. Each gives the worst value over the
corners and mismatch samples of its row, to three significant digits. Every row is met. The run
ended SIGNOFF FAIL on the SAE fault (below), which `signoff/pending` has listed since, with the
average current goal open. The slice's own configuration ends SIGNOFF PASS. The same run on
commit ba6f5f2, after the guard ring's tap moved 0.125 um in from the slice's sides, gave every
worst figure of the table below to the same three digits but the offset sigma, 7.16 mV, which the
table gives from that run; it ended SIGNOFF OPEN with the SAE fault and the goal listed. The datasheet
(doc/datasheet.md) gives the same figures as a user guide.

| Row | Limit | Worst figure | Status |
|---|---|---|---|
| Checkerboard and inverse read back right, whole macro, typical | at least 512 bits | 512 bits | met |
| Checkerboard and inverse read back right, whole macro, every corner | at least 512 bits | 512 bits at every corner | met |
| Read access time, clock to valid data, extracted slice | at most 5 ns | 2.99 ns at ss_cold | met |
| Sense amplifier input offset sigma, untrimmed, fixed-seed mismatch, extracted slice | at most 12 mV | 7.16 mV at sf_cold, sigma of 30 samples (run of ba6f5f2) | met |
| Bitline differential at sense enable, extracted slice | at least 100 mV | 227 mV at fs_hot | met |
| Cell read static noise margin, lowest of a fixed-seed mismatch run, schematic | at least 140 mV | 306 mV at sf_cold sample 18 | met |
| Standby current of the whole macro | at most 2 uA | 0.0270 uA at ff_hot | met |
| Average supply current, alternating read and write at 20 MHz, 0xA5 and 0x5A written in turn and each read back (power bench's pattern) | at most 50 uA | 47.8 uA at tt | met |
| Model's bitline differential at sense enable against transistors | at most 15 % | 2.75 % at sf_cold | met |
| Standby current of the whole macro, stretch | at most 0.8 uA | 0.0270 uA at ff_hot | met (stretch row) |
| Hold noise margin, array alone at 1.1 V, stretch | at least 100 mV | 369 mV at sf_cold vdd=1.1 | met (stretch row) |
| BIST self-checking bench around a behavioural memory | at most 0 failures | 0 | met |
| BIST outputs unknown after reset, Icarus | at most 0 outputs | 0 | met |
| BIST clock period in the flow (50 MHz) | at most 20 ns | 20 ns | met |
| On-chip variation derate in the flow's timing | at least 5 % | 5 % | met |
| BIST setup slack, slow corner | at least 0 ns | 4.28 ns | met |
| BIST hold slack, slow corner | at least 0 ns | 0.366 ns | met |
| BIST setup slack, fast corner | at least 0 ns | 5.57 ns | met |
| BIST hold slack, fast corner | at least 0 ns | 0.170 ns | met |
| BIST routed: router DRC violations | at most 0 | 0 | met |
| Word-unique preset read back after a wake from sleep, whole macro (project row) | at least 256 bits | 256 bits at every corner | met |
| Words 0x55, 0x33 and 0x0F written through the D pins and read back, whole macro (project row) | at least 24 bits | 24 bits at every corner | met |
| Sense amplifier latch-node differential at SAE (project row) | at least 72 mV | 167 mV at ff_hot | met |
| Preset pattern read back after the standby window and a wake (project row) | at least 256 bits | 256 bits at ff_hot | met |
| SLPL falls within 15 ns of SLEEP (project row) | at most 15 ns | 12.0 ns at ss_cold | met |
| Sense amplifier mean offset from the drawn pair's diffusion lengths, schematic with the drawn sa and sb (project row) | within 4 mV either way | -0.825 mV at sf_cold | met |
| A cell with mismatch flips on a write of 1 and of 0 through the mux and write driver (project row) | at least 2 writes | 2 writes in each of 30 samples at every corner | met |
| Highest bitline differential at SAE, the read swing target's upper bound (project row) | at most 400 mV | 299 mV at ff_hot, the highest over the access bench's reads, none of which follows a write; the first read after a write sees more | met (stretch row) |

The planted faults of that run:

| Fault | Row it must fail | Result |
|---|---|---|
| SAE taken from the dummy wordline | latch_diff | not counted as caught: 2.67 to 8.88 mV at tt, ff_hot and fs_hot, but at ss_cold and sf_cold Q never switches and the access post stops on the missing edge (listed in signoff/pending) |
| SAE taken from the dummy wordline | model_bl_diff | caught (99.3 to 187 % off at every corner) |
| Cell pass gates at minimum length | read_snm | caught (86.5 mV at ff_hot) |
| Cell pull-down equal to the pass gate | read_snm | not caught: the lowest read SNM stays at 199 mV (listed in signoff/pending) |
| March C- element 4 run upward | bist_bench | caught (38 failures) |
| Sense amplifier guard ring left untied (slice configuration) | LVS | caught |

The design targets of the plan are goals in `signoff/bidrow.toml`. The figures are those of the same
run, which judged the first three goals; the last five were added after it.

| Goal | Target | Figure | Status |
|---|---|---|---|
| Average supply current at tt | at most 40 uA | 47.8 uA | open, in `signoff/pending` |
| Bitline differential at SAE, lowest | at least 200 mV | 227 mV | met |
| Bitline differential at SAE, highest | at most 400 mV | 299 mV over the access bench's reads, none of which follows a write; the first read after a write sees more | met |
| Access time at ss_cold | at most 3 ns | 2.99 ns | met |
| Sense amplifier offset sigma | at most 8 mV | 7.16 mV (run of ba6f5f2) | met |
| Cell read noise margin, lowest of 30 | at least 170 mV | 306 mV | met |
| Standby current at ff_hot | at most 0.2 uA | 0.0270 uA | met |
| Model against transistors | at most 7 % | 2.75 % | met |

On the power bench's pattern the average current keeps 2.2 uA of margin to its limit with the
periphery's wires estimated at 0.1 fF/um. With every address bit, written bit and Q output
toggling in each cycle, the average current at tt exceeds 50 uA; no bench of the project runs
that pattern. The charge by block and the attempts to reach 40 uA are in the design notes.

## Getting started

The project needs GNU make, Python 3 with numpy, scipy, pytest, klayout and matplotlib, ngspice
45, Icarus Verilog 13 (iverilog, vvp), Yosys, OpenROAD with OpenSTA (sta) and OpenROAD-flow-scripts
under `FLOW_HOME` (/opt/orfs/flow), the SKY130 PDK under `PDK_ROOT` (sky130A, with
sky130_fd_sc_hd), and `signoff`, the sign-off command installed on the design machine.
Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every check
that failed is listed in `signoff/pending`, with its measured figure and reason.

On a fresh machine, these two commands do all the set-up:

    make function    # the whole macro writes and reads at typical (the main job)
    make test        # the measurement code's tests

`make bench BENCH=access CORNER=ss_cold` runs one bench at one corner, `make model CORNER=fs_hot`
the error model against the transistor read, `make bist` the BIST's testbench in Icarus, `make
flow` the BIST through the OpenROAD flow, and `make signoff` the whole sign-off. `.ci/run` is the CI job: it installs what it uses, runs the tests, checks that the
generated files equal their generators' output, draws the column slice (`make layout`), runs
`signoff run` on every configuration in `signoff/` (the slice's beside the macro's, on two of the
cores) and prints `signoff/pending`. Every ngspice run of the whole macro holds about 2.3 GB, so a
machine needs that much memory for each core that CI uses. The drawn slice
has a configuration of its own, `signoff/col_slice.toml`, with its DRC, LVS, extraction, offset
row and planted layout fault. Neither the kit's KLayout deck nor Magic's full rules check that psdm
and nsdm enclose the diffusion and tap under them by 0.125 um (psd.5a, nsd.5a), so
`tests/test_layout.py` checks that on the drawn slice, with a planted case of its own.

These targets are design tools outside CI:

| Target | What it does |
|---|---|
| `make charge` | Charge of one read and one write cycle at tt, split by block with a 0 V source in each block's supply (schematic slice), into build/split/charge.md |
| `make standby-split` | The standby current at ff_hot split the same way, into build/split/standby.md |
| `make crossings` | Each block's shortest bench at the crossings of the supply and temperature ranges, with the write pulse and pin timing at fast and cold, into doc/crossings.md |
| `make picture` | The slice's picture, doc/col_slice.png |
| `make plots` | The datasheet's plots in doc/ (a read, the read butterfly, standby current against temperature, the timing diagram), each from a run of its own under build/plots |
| `make plot-model` | The model against the transistors at every corner, doc/model_bl_diff.png |
| `make standby-temp` | Standby current of the macro at tt and ff over -40 to 85 C, into build/standby_temp |
| `make area` | The macro's area: the drawn slices, and every other block scaled by the slice's area per um of channel width |

## Benches

| Bench | What it does | Corners |
|---|---|---|
| function | From a preset sleep, wakes and writes the checkerboard, sleeps, wakes and reads it, then writes and reads the inverse. Inputs change exactly at the setup and hold limits. | all |
| patterns | From a preset sleep (word-unique pattern D = {~A[2:0], A}), wakes and reads every word, then writes and reads 0x55, 0x33 and 0x0F. It runs beside the function bench, which it would otherwise lengthen by a third. | all |
| access | Array preset, six reads alternating the far row (against a column of opposite data) and its neighbour, each toggling Q; access time, bitline and latch-node differential at SAE. A grid of breakpoints keeps the time step at or under 10.5 ps from each clock edge to 3.5 ns after it | all |
| standby | From the operating point in sleep with the word-unique preset held, so that the gated rail and the floating bitlines start at their leakage balance, the supply current over 2 us, then a wake and a read of every word | ff_hot |
| power | 20 MHz, a write and a read in each pair of cycles: 0xA5 and 0x5A written in turn to word 7i+3 (mod 32), each read back in the next cycle. It runs this one pattern; one that toggles every address bit, written bit and Q in each cycle draws more | tt |
| snm, hold_snm | One cell, butterfly by the rotated-axis method | all, 30 samples for snm |
| write_margin | One cell written to each value through the column slice, its pins driven through sky130_fd_sc_hd buffers, with the wordline and write enable overlapping for 0.83 ns at the cell (the macro's shortest overlap over the crossings is 0.879 ns, write_pulse bench at ff, 1.98 V and -40 C, commit 67e86ae) | all, 30 samples |
| sa_offset | Column slice with a bitline source, its pins driven through sky130_fd_sc_hd buffers, and the output latch load, offset found by bisection in one run | all, 30 samples |
| sa_mean_offset | The hand-written sense amplifier, whose pair fingers carry the drawn sa and sb, with no mismatch: its offset by bisection, and again with sa and sb taken off | all |
| model | Error model from its own block benches: the develop window from a timing bench of the read path (flops, ctrl, decoder and one row against dummy_wl, se_delay and SAE's load, on VDDP through the header), the cell current, bitline, data-line and latch terms from column benches fitted over a fixed 0.45 ns, the offset's mean and spread from a ten-seed mismatch run of the extracted slice and the schematic amplifier with its drawn sa and sb, and the latch noise from .noise (an estimate). The whole macro's read is then run only to compare. Prints both bitline differentials, their error and the read error probability | all |
| bist | March C- BIST (rtl/bist.sv) around the behavioural memory (rtl/bidrow.sv) in Icarus: a clean memory, stuck-at, transition, address-decoder, inversion, idempotent and state coupling faults with their first failing addresses, every launched operation against March C-, and unknown outputs from reset on | one run |
| bist_flow | The BIST through OpenROAD-flow-scripts on sky130hd at 20 ns with a 5 % derate, timed by OpenSTA at the slow and fast Liberty corners, each cold and hot; slacks and routed violations | one run |

Inputs come from PWL sources through sky130_fd_sc_hd__buf_2 and each Q drives an inv_2 and
10 fF, all on a bench supply of their own at the corner's voltage, so the VDD current is the
macro's own. The stimulus, the array presets and the read strobes are written by
`bidrow/stimulus.py`, and the array netlist by `spice/make_array.py`.

The same run took 52 minutes on 8 cores (252 CPU-minutes in all by `time`, the slice's
configuration and the planted faults included), over the specification's aim of 30 minutes. The
row checks took 35 minutes and the planted faults 17. Each bench's ngspice analysis time per
corner, from the logs of that run (`make cputime`), is below. The function bench sets the length
of the row checks, at 17.5 to 20.5 CPU-minutes a corner against 13 to 16 before the read path
changed, with the machine shared by other runs while it ran. The bist and bist_flow benches run no
ngspice: the Icarus bench takes about a second and the flow about 1.5 minutes on two cores.

| Bench | Corner | Runs | CPU time (min) |
|---|---|---|---|
| access | ff_hot | 1 | 4.0 |
| access | fs_hot | 1 | 3.5 |
| access | sf_cold | 1 | 3.5 |
| access | ss_cold | 1 | 4.5 |
| access | tt | 1 | 5.3 |
| function | ff_hot | 1 | 18.1 |
| function | fs_hot | 1 | 17.5 |
| function | sf_cold | 1 | 20.5 |
| function | ss_cold | 1 | 18.6 |
| function | tt | 1 | 18.3 |
| hold_snm | ff_hot_vdd_1.1 | 1 | 0.0 |
| hold_snm | fs_hot_vdd_1.1 | 1 | 0.0 |
| hold_snm | sf_cold_vdd_1.1 | 1 | 0.0 |
| hold_snm | ss_cold_vdd_1.1 | 1 | 0.0 |
| hold_snm | tt_vdd_1.1 | 1 | 0.0 |
| model | ff_hot | 1 | 2.6 |
| model | fs_hot | 1 | 2.6 |
| model | sf_cold | 1 | 3.5 |
| model | ss_cold | 1 | 3.5 |
| model | tt | 1 | 2.7 |
| patterns | ff_hot | 1 | 4.5 |
| patterns | fs_hot | 1 | 4.3 |
| patterns | sf_cold | 1 | 5.3 |
| patterns | ss_cold | 1 | 4.7 |
| patterns | tt | 1 | 4.6 |
| power | tt | 1 | 2.0 |
| sa_mean_offset | ff_hot | 1 | 0.1 |
| sa_mean_offset | fs_hot | 1 | 0.1 |
| sa_mean_offset | sf_cold | 1 | 0.1 |
| sa_mean_offset | ss_cold | 1 | 0.1 |
| sa_mean_offset | tt | 1 | 0.1 |
| sa_offset | ff_hot | 30 | 4.3 |
| sa_offset | fs_hot | 30 | 4.2 |
| sa_offset | sf_cold | 30 | 4.5 |
| sa_offset | ss_cold | 30 | 4.0 |
| sa_offset | tt | 30 | 3.9 |
| sleep_release | ff_hot | 1 | 0.0 |
| sleep_release | fs_hot | 1 | 0.0 |
| sleep_release | sf_cold | 1 | 0.0 |
| sleep_release | ss_cold | 1 | 0.0 |
| sleep_release | tt | 1 | 0.0 |
| snm | ff_hot | 30 | 0.1 |
| snm | fs_hot | 30 | 0.1 |
| snm | sf_cold | 30 | 0.1 |
| snm | ss_cold | 30 | 0.1 |
| snm | tt | 30 | 0.1 |
| standby | ff_hot | 1 | 7.7 |
| write_margin | ff_hot | 30 | 0.8 |
| write_margin | fs_hot | 30 | 0.8 |
| write_margin | sf_cold | 30 | 0.8 |
| write_margin | ss_cold | 30 | 0.8 |
| write_margin | tt | 30 | 0.9 |
| all | | 487 | 188.0 |

No ngspice analysis in: bist, bist_flow.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One block a file, and the levels array16x16, rowdec, col_slice and bidrow |
| layout/ | The column slice's klayout.db script and its picture script |
| benches/ | ngspice decks and their generated stimulus |
| bidrow/ | Measurement code (waveforms, bit counting, butterfly SNM, bench post-processing), the stimulus generator, the error model, the flow's report reader, the charge split, the crossings runner, the standby sweep, the area estimate and the plot scripts |
| rtl/ | The March C- BIST and the macro's behavioural model, which is also its Verilog view |
| tb/ | The BIST's Icarus testbench and its runner |
| flow/ | The BIST's OpenROAD flow: configuration, constraints and run script |
| tests/ | pytest cases of the measurement code, and the planted faults in tests/faults/ |
| crossings/ | The configuration of the crossing corners |
| signoff/ | The sign-off configurations (whole macro and drawn slice), the locked limits and the pending list |
| doc/ | The datasheet with its plots, the error model's description, design review, design notes, the crossings table and the slice's picture |
