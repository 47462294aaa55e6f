# Bidrow 32 x 8 SRAM macro

Bidrow is a single-port synchronous SRAM of 32 words by 8 bits on SKY130 (sky130A), for a supply
of 1.62 to 1.98 V and -40 to 85 C. It is built to hold a chip's configuration settings through long
standby: in sleep a high-threshold PMOS header turns the periphery's rail off, the wordlines are
clamped low and Q holds its last value, and the whole macro draws tens of nA when hot. Reads are
timed by a replica bitline, so the sense amplifier fires when the cells have built up their signal
at every corner. A March C- BIST controller in SystemVerilog is supplied for production test.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | A cycle starts on the rising edge |
| WE | in | 1 writes D, 0 reads onto Q |
| A0 to A4 | in | Word address |
| D0 to D7 | in | Write data |
| Q0 to Q7 | out | Read data, held until the next read and through sleep |
| SLEEP | in | 1 turns the periphery off and keeps the data |
| VDD, VSS | supply | 1.62 to 1.98 V |

Each Q output has been simulated driving a sky130_fd_sc_hd inv_2 and 10 fF. The inputs have been
driven from sky130_fd_sc_hd buf_2 cells.

## Operation

A, D and WE are captured on the rising edge of CLK. A read puts the addressed word on Q within the
access time, and Q then holds it until the next read, through writes and through sleep. A write
stores D in the addressed word and leaves Q unchanged. Every cycle is self-timed from its rising
edge, so the low phase of CLK sets nothing, and the macro runs at 50 MHz at every corner.

To sleep, raise SLEEP once the last cycle has ended and hold CLK's edges off until you wake the
macro. The data and Q are kept. To wake, lower SLEEP and give the next CLK edge after the wake time.

![Timing of a write, a read and sleep](timing.png)

| Parameter | Symbol | Min | Max | Unit |
|---|---|---|---|---|
| Clock period | t_CYC | 20 | | ns |
| Input setup to CLK rising (A, D, WE) | t_SU | 1.0 | | ns |
| Input hold after CLK rising (A, D, WE) | t_H | 0.5 | | ns |
| CLK rising to valid Q on a read | t_ACC | | 5 | ns |
| Last CLK rising to SLEEP rising | t_SLP | 40 | | ns |
| SLEEP falling to next CLK rising | t_WAKE | 20 | | ns |

The function bench runs at the 20 ns period at every sign-off corner, with every input taking its
value exactly at the setup limit and turning to its complement exactly at the hold limit, so a
capture outside that window would read back wrong. t_SLP and t_WAKE are the shortest times that the
function bench applies (40.0 ns, and 19.9 ns between the 50 % points of SLEEP and CLK), and the
macro has not been simulated with shorter ones. The access time's limit is the specification's,
and its measured worst is given below.

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -40 | 27 | 85 | C |
| Clock frequency | | | 50 | MHz |

The macro is signed off at five corners of process, supply and temperature:

| Corner | Process | VDD (V) | Temperature (C) |
|---|---|---|---|
| tt | typical | 1.80 | 27 |
| ss_cold | slow NMOS, slow PMOS, res and cap high | 1.62 | -40 |
| ff_hot | fast NMOS, fast PMOS, res and cap low | 1.98 | 85 |
| sf_cold | sf skew (in this kit, fast NMOS and slow PMOS) | 1.62 | -40 |
| fs_hot | fs skew (in this kit, slow NMOS and fast PMOS) | 1.62 | 85 |

The other pairings of the supply and temperature ranges were run once outside the sign-off, with
the block benches and the access bench. They are listed in the crossings record of the project
(Crossings of the supply and temperature ranges), and every row is met there too.

## Performance

Every figure below comes from the sign-off run of commit 7303e93 (`signoff run
signoff/bidrow.toml` in a fresh clone, by `.ci/run`), unless the table says otherwise. "Macro" is
the whole macro on transistors, with the drawn column slice from its capacitance extraction and the
rest as schematic with junction areas and estimated wire loads. Each figure is the worst over the
five corners, and over the mismatch samples where the row has them. The same run on commit
ba6f5f2, after the guard ring's tap moved 0.125 um in from the slice's sides, gave every worst
figure of the table below to the same three digits but the offset sigma, which the table gives
from that run.

| Figure | Limit | Worst | At | Source |
|---|---|---|---|---|
| Checkerboard and inverse written and read back | 512 bits | 512 bits | every corner | macro |
| Access time, CLK rising to valid Q | at most 5 ns | 2.99 ns | ss_cold | macro |
| Bitline differential at SAE | at least 100 mV | 227 mV | fs_hot | macro |
| Latch-node differential at SAE (project row) | at least 72 mV | 167 mV | ff_hot | macro |
| Sense amplifier offset, sigma of 30 samples, untrimmed | at most 12 mV | 7.16 mV | sf_cold | extracted slice, run of ba6f5f2 |
| Sense amplifier mean offset from the drawn pair's diffusion lengths (project row) | within 4 mV either way | -0.825 mV | sf_cold | schematic amplifier with the drawn sa and sb |
| Cell read static noise margin, lowest of 30 samples | at least 140 mV | 306 mV | sf_cold | schematic cell |
| Cell hold noise margin at 1.1 V (stretch) | at least 100 mV | 369 mV | sf_cold | schematic cell |
| Write of 1 and of 0 through the mux and write driver, 30 samples | every sample | every sample | every corner | extracted slice and schematic cell |
| Standby current | at most 2 uA | 27.0 nA | ff_hot | macro |
| Standby current (stretch) | at most 0.8 uA | 27.0 nA | ff_hot | macro |
| Average current, read and write alternating at 20 MHz, 0xA5 and 0x5A written in turn and each read back | at most 50 uA | 47.8 uA | tt | macro |
| SLPL release after SLEEP falls (project row) | at most 15 ns | 12.0 ns | ss_cold | macro's sleep control |
| Model against transistors, bitline differential at SAE | at most 15 % | 2.75 % | sf_cold | model and macro |
| BIST testbench failures | 0 | 0 | one run | RTL |
| BIST unknown outputs after reset | 0 | 0 | one run | RTL |
| BIST clock period | at most 20 ns | 20 ns | | flow |
| Timing derate | at least 5 % | 5 % | | flow |
| BIST setup slack | at least 0 ns | 4.28 ns | slow (ss, 1.60 V, -40 C) | flow |
| BIST hold slack | at least 0 ns | 0.17 ns | fast (ff, 1.95 V, 100 C) | flow |
| Routed design rule violations of the BIST | 0 | 0 | | flow |

The BIST's corners are the kit's Liberty corners nearest to the macro's supply range, timed cold
and hot (the fast Liberty is at 1.95 V).

### Supply charge

At 20 MHz every 0.1 pC a cycle is 2 uA. A read draws 2.24 pC and a write 2.55 pC at tt, split by
block below (`make charge` on commit 16044be, the power bench's stimulus with the extracted slice).
The periphery's wires are estimates at 0.1 fF/um, and with 0.2 fF/um on every net the average
current would read 51.4 uA, so the figure above holds only as long as the drawn periphery stays
near the estimate.

| Block | Read (pC) | Write (pC) | What switches |
|---|---|---|---|
| col_slice (8) | 0.787 | 1.07 | bitline and latch-node restore; on a write the written columns taken to 0 V and the half-selected ones |
| dout (8) | 0.295 | 0 | Q and its pin load |
| ctrl | 0.392 | 0.663 | precharge and column selects, cycle timing, write pulse |
| se_delay | 0.265 | 0 | SAE to eight slices and eight output latches |
| dummy_wl | 0.233 | 0.115 | replica path and the kill |
| rowdec | 0.161 | 0.218 | predecode lines and one wordline |
| dff (14) and ckgate | 0.105 | 0.452 | flop clocks; the data flops are clocked on writes only |
| array16x16 | 0 | 0.039 | the written cells |

The power bench writes 0xA5 and 0x5A in turn, to word 7i+3 (mod 32) in the i-th pair of cycles,
and reads each word back in the next cycle. With every address bit, written bit and Q output
toggling in each cycle, the average current at tt exceeds 50 uA. No bench of the project runs
that pattern.

## Standby

In sleep the header cuts VDDP, and only the array, the always-on sleep control, the wordline
clamps and the output latches stay on VDD. The bitlines float and settle at the balance of their
leakage. The standby current is 27.0 nA at ff_hot, the specification's corner, in the sign-off run,
and every bit is read back after the wake. Split by block at ff_hot (`make standby-split`, the
same bench and gmin), the array draws 6.1 nA and the eight column slices 17.3 nA from VDD. Of the
slices' current, 11.7 nA leaks on into the gated rail VDDP, where it feeds the periphery's own
leakage (the row decoder 5.9 nA, the input flops 3.2 nA, the control 1.6 nA), while the header
itself passes only 0.34 nA. The output latches draw 1.4 nA.

![Standby current against temperature](standby_temp.png)

The curve comes from `make standby-temp`, which holds the macro in sleep at each temperature from
its operating point with the preset held, and averages the current over 1 us once it has settled.
It lowers ngspice's gmin to 1e-15 S, so that the simulator's own conductances do not add to the
nA figures, and reads 23.7 nA at ff, 1.98 V, 85 C, where the standby bench, at the default gmin,
reads 27.0 nA. At 1.8 V and 27 C the macro draws about 0.7 nA.

## Read timing and the error model

A read opens the addressed wordline and, just ahead of it, three replica cells onto a replica
bitline with the capacitance of a real one. When the replica bitline has fallen past the threshold
of its sense inverter, it pulls the row's predecode line down and the wordline falls, so the
cell's on-time follows its own current over process, supply and temperature. Two gates later SAE
fires, once the bitline has shared the charge that the cell removed with the data line and the
sense amplifier's latch nodes behind the column mux. On a read that follows no write (the access
bench's reads, from a preset array) the bitline differential at SAE is 227 to 299 mV over the
corners, and the latch nodes hold 167 to 217 mV of it. The first read after a write sees more,
because the replica trips later after a write. No bench of the project reads after a write and
measures the differential.

![A read at tt](read_tt.png)

The error model (Read path error model, in the project's documents) predicts the bitline
differential at SAE from block simulations alone, run at the corner it is judged at. A timing
bench of the read path (flops, control, decoder and one row on one side, the replica path and
SAE's load on the other, all on the gated rail) gives the develop window and the wordline's
close, after which the model lets the two bitline nodes share charge until SAE. Column benches give the
cell's read current from the real wordline edge and a bitline of two nodes: the array's bitline,
then the data line and latch behind the column mux and isolation devices. A short mismatch run
gives the sense amplifier's offset spread and mean. The whole macro's read on transistors is run
only to compare, and nothing of it enters the prediction. The model predicts a read with no write
before it, the access bench's first read; the larger differential of a read after a write is
outside what it describes.

| Corner | Model (mV) | Transistors (mV) | Error | Read error probability per bit |
|---|---|---|---|---|
| tt | 292 | 289 | 0.781 % | 6e-171 |
| ss_cold | 284 | 283 | 0.196 % | 5e-170 |
| ff_hot | 290 | 298 | 2.58 % | 1e-141 |
| sf_cold | 283 | 276 | 2.75 % | 1e-181 |
| fs_hot | 240 | 234 | 2.52 % | 8e-114 |

These come from the model bench (`signoff sim signoff/bidrow.toml model` at every corner, commit
7303e93), which the sign-off run repeats. At tt the model's inputs are a read current of 62.9 uA,
t_eff 0.186 ns, 17.0 fF on the bitline and 25.6 fF on the data line and latch, an offset sigma of
6.5 mV and a mean of 0.64 mV from ten mismatch samples, and an input noise of 0.91 mV rms (estimate
from `.noise`). The wordline closes 0.108 ns before SAE at tt and 0.248 ns before it at sf_cold in
the model's timing bench, within 0.5 ps of the transistor read.

![The model against the transistors](model_bl_diff.png)

The read error probability per bit is the chance that the latch-node differential, less the spread
of the cell current, falls inside the sense amplifier's offset spread and input noise. The input
noise is an estimate from `.noise` at the latch's balance point, because ngspice has no periodic
noise analysis. The probability is optimistic: the model's latch-node differential reads 12 to
21 % above the transistors'.

## Read stability

The cell's pass gates and pull-downs are 0.5 um long, with the pull-down twice as wide as the pass
gate. Over 30 mismatch samples at every corner the lowest read static noise margin is 306 mV, at
sf_cold, and the array alone keeps a hold margin of at least 369 mV at 1.1 V.

![Read butterfly with its mismatch samples](read_butterfly.png)

## BIST

The March C- controller (rtl/bist.sv) runs {either way w0; up r0,w1; up r1,w0; down r0,w1; down
r1,w0; either way r0} over the 32 words with the data backgrounds 00, 55, 33 and 0F, where each
element's 1 is the background's inverse. Every pair of bits differs in at least one background,
so coupling inside a word is found. It drives the macro's pins directly and launches A, D, WE and
SLEEP on the falling edge of CLK, so they change 10 ns after each rising edge, well inside the
pins' setup and hold. SLEEP is held low while it runs. A whole test takes 1,283 cycles, 25.7 us at
50 MHz.

| Port | Direction | Function |
|---|---|---|
| CLK | in | The macro's clock, 50 MHz |
| reset_n | in | Asynchronous reset, active low |
| start | in | A rising edge starts a test |
| busy | out | A test is running |
| done | out | The last test has ended; held until the next start |
| fail | out | A read differed from its expected value; held until the next start |
| fail_address | out | The first failing word |
| WE, A, D, SLEEP | out | To the macro's pins |
| Q | in | From the macro's Q |

In the sign-off run the testbench reports 0 failures over a clean memory and every fault it injects
(stuck-at, rising and falling transition, address-decoder faults, inversion, idempotent and state
coupling with the aggressor above and below its victim), each flagged at the first failing address
that March C- gives. It also checks every operation that the BIST launches against the March C-
sequence. An unknown Q on a compare leaves fail unknown, as it would in gates.

## Area

The column slice is drawn, 6.80 by 33.76 um (229.5 um2), and the eight slices take 1,836 um2. The
sense amplifier's input pair runs up the slice as one diffusion of eight fingers with two dummy
gates at each end, which made the slice 8 um taller. The rest of the macro is not drawn. Its area
is estimated at the slice's own density, 5.39 um2 per um of channel width, from each block's summed
device width (`make area`). The estimate is not a bound, and a drawn array of 6T cells would be
denser than the slice.

| Block | Placed | Devices | Area (um2) | Source |
|---|---|---|---|---|
| array16x16 | 1 | 1,536 | 4,637 | estimated |
| col_slice | 8 | 408 | 1,836 | drawn |
| rowdec | 1 | 194 | 1,713 | estimated |
| dff | 14 | 308 | 922 | estimated |
| dout | 8 | 192 | 728 | estimated |
| pgate (header and sleep control) | 1 | 53 | 690 | estimated |
| ctrl | 1 | 102 | 532 | estimated |
| dummy_wl | 1 | 69 | 262 | estimated |
| se_delay | 1 | 4 | 102 | estimated |
| ckgate | 1 | 16 | 57 | estimated |
| Total | | 2,882 | 11,481 | |

![The drawn column slice](col_slice.png)

## Checks that do not apply

The macro has no feedback amplifier and no self-biased block, so no stability or start-up analysis
applies. The nearest case, the gated periphery's wake from a settled sleep, is run by the function
and patterns benches at every corner, and SLPL's release by the sleep_release bench. The macro has
no Liberty view, because its own transistor benches, its error model and its logic benches judge it.
The array itself is not drawn, so its figures come from the schematic with junction areas and
estimated bitline wire loads. Only the column slice is drawn and extracted.
