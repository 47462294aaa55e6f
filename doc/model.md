# Read path error model

The model predicts the bitline differential that a read has built up when SAE fires, and from it
the chance that one bit reads wrong. It runs as the `model` bench of `signoff/bidrow.toml`, which
calls `python3 -m bidrow.model run` once at every corner. Within that one run it simulates its own
block benches and the transistor read of the whole macro, so every parameter comes from the corner
that it is judged at, and nothing is taken from another bench.

## Equations

The read cell pulls its bitline through a wordline that rises on a real edge. The charge that it
removes up to SAE is

    Q = integral of I_cell dt, from the start of the wordline edge to SAE at 50 %
    t_eff = Q / I_read

where I_read is the peak cell current in that window. The wordline ramp is therefore credited only
with the charge that the cell actually removes on it. The same edge couples a charge Q0 back onto
the bitline, and the 15 cells of opposite data in the column leak I_leak each onto the other
bitline, so the differential current into the bitline pair is

    I(t) = I_cell(t) - Q0 (dV_WL/dt) / V_WL,swing - 15 I_leak

The bitline is two nodes. The first is the array side of the bitline (C1). The second holds the
data line and the latch nodes (C2), behind the column mux and the isolation device (R). The latch
nodes trail the second node through the isolation device alone:

    C1 dV1/dt = I - (V1 - V2) / R
    C2 dV2/dt = (V1 - V2) / R
    tau_X dV_X/dt = V2 - V_X

V1 is the bitline differential at SAE (model_bl_diff_mv) and V_X the latch-node differential. The
data line sits between the mux and the isolation device, so the block bench measures both
resistances and both capacitances, and they are reduced to the two nodes with their first moment
kept:

    C2 = C_DL + C_X
    R = R_mux + R_iso C_X / C2
    tau_X = R_iso C_X

A single lumped capacitance, Q / (C1 + C2), gives 344 mV at tt against 493 mV from the two nodes
and 487 mV on transistors, so the lag cannot be left out.

The read fails when the latch-node differential, spread by the cell current's mismatch, falls
inside the sense amplifier's offset and input noise:

    P_err = Phi(-V_X / sqrt(sigma_os^2 + sigma_cell^2 + v_n^2))
    sigma_cell = V_X sigma_I / I_read

## Where each term comes from

Every run writes its decks and logs into its own folder under `build/signoff/bidrow.sim.model/spec/model/`.

| Term | Deck | How it is taken |
|---|---|---|
| Develop window, transistor differentials | read.sp | The whole macro from the access bench's preset and stimulus, first read (word 30, row 15, column 0, the cell holding 1 against 15 cells of 0), steps of at most 10 ps. The window is SAE at 50 % less the wordline at 50 %. |
| I_cell(t), I_read, t_eff, I_leak | column_on.sp | Row decoder, array, eight slices and output latches of the macro, the header on VDDP, inputs through sky130_fd_sc_hd__buf_2. The same cell is read on a wordline from its own wldrv. The cell current is the pass gate's drain current, and the leakage that of a cell of opposite data before the edge. |
| C1, Q0 | column_off.sp | The same bench with both mux selects off. Q = C1 V1 + Q0 is fitted over the develop window. |
| C_DL, C_X, R_mux, R_iso | column_on.sp | The charge that leaves the bitline is fitted as C_DL V_DL + C_X V_X, and each resistance as the integral of its voltage drop over the charge of the nodes behind it, over the develop window (at least 0.15 ns). |
| sigma_I | cell.sp | One cell at its read bias. The read current is simulated again with the pass gate's and then the pull-down's threshold raised by 10 mV, and each slope is scaled by that device's mismatch sigma. |
| sigma_os | none | The kit's mismatch law for the drawn pair, below. |
| v_n | noise.sp | `.noise` of the enabled sense amplifier at its balance point, loaded by its output latch, integrated from 1 kHz to 1 THz. |

The model's window is placed on the block bench's own wordline, from the start of its edge (5 %
of the supply) to its 50 % point plus the transistor read's window. The block bench's wordline
must still be open there, or the bench fails.

### Offset law

The kit's nfet_01v8 threshold mismatch is read at every run from the kit's
`models_global.spice` (the matching constant sw_mm_vth0_sky130_fd_pr__nfet_01v8, 3.356 mV um)
and from the delvto line of the nfet_01v8 subcircuit in `models_fet.spice`:

    sigma(V_th) = 3.356 mV um / sqrt(w l) (0.064/l + 0.992)(0.245/w + 0.965)(0.056/(w l) + 0.999)

with w and l in um. The drawn pair has two 1/0.5 units a side, found in the simulated netlist by
their cross-coupled gates. One unit has 7.15 mV, a side of two units in parallel 5.05 mV, and
the pair 7.15 mV. The sa_offset bench gives 8.18 mV, the sigma of its 30 samples at tt (`signoff
sim signoff/bidrow.toml sa_offset --corner tt` and the same bench of `signoff/col_slice.toml`,
extracted slice, commit 6dc154c). The law is 13 % under it. The 95 % interval of a sigma from 30
samples is 0.80 to 1.34 times its value, which holds the law's 7.15 mV, and the latch PMOS and
isolation devices, which the law for the pair leaves out, also add to the measured spread.

The noise is an estimate. ngspice has no periodic noise analysis, so the latch is taken as a
single-pole regenerative pair, for which the integrated output noise at the balance point equals
the input-referred noise of the decision.

## Running it

    make model CORNER=fs_hot

runs the bench at one corner (tt by default), and `signoff sim signoff/bidrow.toml model --corner
CORNER` does the same. It prints these figures once each, and its progress on stderr.

| Figure | Meaning |
|---|---|
| model_bl_diff_mv | V1 at SAE, from the model |
| tran_bl_diff_mv | Bitline differential at SAE in the transistor read |
| bl_diff_error_pct | abs(model - transistors) / transistors, judged by the model_bl_diff row |
| p_error, log10_p_error | Read error probability per bit |
| model_latch_diff_mv, tran_latch_diff_mv | Latch-node differential at SAE |
| i_read_ua, t_eff_ns | Peak cell current and effective develop time |
| c_bitline_ff, c_data_latch_ff, r_mux_iso_kohm | C1, C2 and R |
| i_leak_pa | Leakage of one cell of opposite data |
| sa_offset_sigma_law_mv, cell_sigma_mv | sigma_os and sigma_cell |
| sa_noise_estimate_mv | v_n, an estimate |

## Results

Each row comes from `signoff sim signoff/bidrow.toml model --corner CORNER` on commit 27d7b42,
with the extracted column slice. Model figures are from the model, transistor figures from the
whole macro with the extracted slice.

| Corner | Model (mV) | Transistors (mV) | Error (%) | Latch nodes, model and transistors (mV) | log10 P_err | ngspice CPU (min) |
|---|---|---|---|---|---|---|
| tt | 493.18 | 486.89 | 1.29 | 168.3 and 161.6 | -96.2 | 1.30 |
| ss_cold | 575.13 | 604.10 | 4.80 | 208.1 and 183.6 | -116.3 | 1.42 |
| ff_hot | 483.67 | 467.71 | 3.41 | 157.9 and 148.9 | -90.9 | 1.23 |
| sf_cold | 703.20 | 763.88 | 7.94 | 198.4 and 154.5 | -117.1 | 1.44 |
| fs_hot | 334.62 | 328.73 | 1.79 | 139.2 and 144.9 | -66.5 | 1.44 |

The row's limit is 15 % at every corner, and all five corners meet it. At sf_cold the model is
7.9 % low, over the 5 % it aims at. Measured on that run, the block bench's cell removes 2.5 %
more charge than the macro's (its VDDP is 9 mV higher at the wordline edge, and the macro's VDDP
droops a further 25 mV as SAE fires). The model, driven by the block bench's own cell current,
gives 703 mV where the block bench's bitline reaches 735 mV. The resistances are fitted as
averages over the window, while the transmission gate's resistance rises as the bitline falls,
and this corner's bitline falls furthest (0.76 V). The macro's bitline then reaches 764 mV,
because its latch nodes stop taking charge once SAE starts to rise and closes the isolation
device (155 mV on the latch nodes against 219 mV in the block bench, which never fires SAE).

The planted SAE fault (SAE from the dummy wordline) moves the model with the macro. The same
command at tt, in a copy of commit 27d7b42 with tests/faults/sae_from_dummy_wordline.patch
applied, gives 283.17 mV from the model against 269.69 mV on transistors (5.0 %) and P_err
6.3e-11, against 493.18 mV, 486.89 mV and 5.7e-97 without it.
