# Bidrow

Bidrow is a 32-word by 8-bit synchronous SRAM macro on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to
85 C). It holds the lane and equaliser settings of an optical-link transceiver and sleeps almost
all the time, so it is built for standby current first: a PMOS header gates the periphery rail
VDDP, every n-well stays on VDD, a small always-on domain holds the wordlines low, the bitlines
floating and Q steady, and the cell's pass gate and pull-down are 0.5 um long. The circuits are
hand-written SPICE on the kit's nfet_01v8 and pfet_01v8, one block a file in `spice/`.

```
 CLK,A,D,WE --> dff x14 (VDDP) --> ctrl --+-- WLEN --> rowdec: predec2to4 x2 --> wldrv x16 --> WL[15:0]
                                          |                 +--> dummy_wl --> se_delay --> SED
 SLEEP --> pgate: header, SLP, SLPL ------+-- PCB (VDD) ---------> precharge +        array16x16
                                          +-- S0/S1 (VDD, held) -> colmux    | col_slice x8 <- BL/BLB
                                          +-- WEI ---------------> wdrv      |
                                          +-- SAE ---------------> senseamp -+--> dout (VDD) --> Q[7:0]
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
self-timed from the edge: precharge turns off, the wordline rises once the decode has settled,
and on a read the sense amplifier fires from the far end of a dummy wordline and ends the
wordline pulse. On a write a timer ends it. Precharge returns once the dummy wordline is low
again. The macro runs at 50 MHz at every corner, and CLK's low phase sets nothing.

SLEEP may rise once a cycle has ended. It turns the header off and holds precharge off and both
mux gates off, so the bitlines float, while SLPL clamps every wordline and isolates the output
latches. After SLEEP falls, precharge restores the bitlines from VDD at once, and SLPL lets go
only after an always-on delay. The first CLK edge may come 20 ns after SLEEP falls.

## Results

Each figure comes from a schematic simulation with the kit's models, wire loads estimated from
the kit's per-um figures, and junction areas on every device. The run is `signoff run
signoff/bidrow.toml` of the final CI run; a figure at several corners gives the worst one.

RESULTS_TABLE

## Getting started

The project needs GNU make, Python 3 with numpy, scipy and pytest, ngspice 45, the SKY130 PDK
under `PDK_ROOT` (sky130A), and `signoff`, the sign-off command installed on the design machine.
Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every check
that failed is listed in `signoff/pending`, with its measured figure and reason.

On a fresh machine, these two commands do all the set-up:

    make function    # the whole macro writes and reads at typical (the main job)
    make test        # the measurement code's tests

`make bench BENCH=access CORNER=ss_cold` runs one bench at one corner, and `make signoff` runs the
whole sign-off. `.ci/run` is the CI job: it installs what it uses, runs the tests, checks that the
generated files equal their generators' output, runs `signoff run` on every configuration in
`signoff/` and prints `signoff/pending`.

## Benches

| Bench | What it does | Corners |
|---|---|---|
| function | From a preset sleep (word-unique pattern D = {~A[2:0], A}), wakes and reads every word; writes the checkerboard, sleeps, wakes and reads it; writes and reads the inverse; writes and reads 0x55, 0x33 and 0x0F. Inputs change exactly at the setup and hold limits. | all |
| access | Array preset, six reads alternating the far row (against a column of opposite data) and its neighbour, each toggling Q | all |
| standby | From a preset sleep, the supply current over two successive 10 us windows after 20 us of sleep, then a wake and a read of every word | ff_hot |
| power | 20 MHz, alternating writes and reads of changing data and rows | tt |
| snm, hold_snm | One cell, butterfly by the rotated-axis method | all, 30 samples for snm |
| write_margin | One cell written to each value through colmux and wdrv in a 1 ns pulse | all, 30 samples |
| sa_offset | Column slice with a bitline source and the output latch load, offset found by bisection in one run | all, 30 samples |

Inputs come from PWL sources through sky130_fd_sc_hd__buf_2 and each Q drives an inv_2 and
10 fF, all on a bench supply of their own at the corner's voltage, so the VDD current is the
macro's own. The stimulus, the array presets and the read strobes are written by
`bidrow/stimulus.py`, and the array netlist by `spice/make_array.py`.

CPU_TABLE

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One block a file, and the levels array16x16, rowdec, col_slice and bidrow |
| benches/ | ngspice decks and their generated stimulus |
| bidrow/ | Measurement code (waveforms, bit counting, butterfly SNM, bench post-processing) and the stimulus generator |
| tests/ | pytest cases of the measurement code |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | Design review and design notes |
