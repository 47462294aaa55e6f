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
data line and the latch nodes (C2 = C_DL + C_X), behind the column mux and the isolation device:

    C1 dV1/dt = I - G (V1 - V2)
    C2 dV2/dt = G (V1 - V2)
    G = G0 + G1 V1
    tau_X dV_X/dt = V2 - V_X,  tau_X = R_iso C_X

V1 is the bitline differential at SAE (model_bl_diff_mv) and V_X the latch-node differential.
The mux is a transmission gate, and its PMOS loses overdrive as the bitline falls, so the
conductance into the second node falls with the swing (G1 is negative). At sf_cold the block
bench's own ratio of voltage drop to current rises from 5.4 kohm at 0.1 V of swing to 12 kohm at
0.5 V. A constant resistance fitted over the same window put the model 7.9 % under the transistor
read at sf_cold (commit 27d7b42). The latch nodes trail the second node through the isolation device alone.

A single lumped capacitance, Q / (C1 + C2), gives 344 mV at tt against 482 mV from the two nodes
and 487 mV on transistors, so the lag cannot be left out.

The read fails when the latch-node differential, spread by the cell current's mismatch, falls
inside the sense amplifier's offset and input noise:

    P_err = Phi(-V_X / sqrt(sigma_os^2 + sigma_cell^2 + v_n^2))
    sigma_cell = V_X sigma_I / I_read

## Where each term comes from

Every run writes its decks and logs into its own folder under
`build/signoff/bidrow.sim.model/spec/model/`.

| Term | Deck | How it is taken |
|---|---|---|
| Develop window, transistor differentials | read.sp | The whole macro from the access bench's preset and stimulus, first read (word 30, row 15, column 0, the cell holding 1 against 15 cells of 0), steps of at most 10 ps. The window is SAE at 50 % less the wordline at 50 %. |
| I_cell(t), I_read, t_eff, I_leak | column_on.sp | Row decoder, array, eight slices and output latches of the macro, the header on VDDP, inputs through sky130_fd_sc_hd__buf_2. The same cell is read on a wordline from its own wldrv. The cell current is the pass gate's drain current, and the leakage that of a cell of opposite data before the edge. |
| C1, Q0 | column_off.sp | The same bench with both mux selects off. Q = C1 V1 + Q0 is fitted over the develop window. |
| C_DL, C_X, R_iso | column_on.sp | The charge that leaves the bitline is fitted as C_DL V_DL + C_X V_X, and R_iso as the integral of the isolation device's voltage drop over C_X V_X, over the develop window (at least 0.15 ns). |
| G0, G1 | column_on.sp | V2 is the charge-weighted mean of the data line and the latch nodes. C2 V2 is fitted as the integral of (G0 + G1 V1)(V1 - V2) over the same window, which is linear in G0 and G1. |
| sigma_I | cell.sp | One cell at its read bias. The read current is simulated again with the pass gate's and then the pull-down's threshold raised by 10 mV, and each slope is scaled by that device's mismatch sigma. |
| sigma_os | none | The kit's mismatch law for the drawn pair, below. |
| v_n | noise.sp | `.noise` of the enabled sense amplifier at its balance point, loaded by its output latch, integrated from 1 kHz to 1 THz. |

The model's window is placed on the block bench's own wordline, from the start of its edge (5 %
of the supply) to its 50 % point plus the transistor read's window. The block bench's wordline
must still be open there, or the bench fails. It fails too when the conductance law turns
negative within the fitted swing or within the model's own swing.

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
| c_bitline_ff, c_data_latch_ff | C1 and C2 |
| r_mux_iso_kohm, g_swing_us_per_v | 1 / G0 and G1 |
| i_leak_pa | Leakage of one cell of opposite data |
| sa_offset_sigma_law_mv, cell_sigma_mv | sigma_os and sigma_cell |
| sa_noise_estimate_mv | v_n, an estimate |

## Results

Each row comes from `signoff sim signoff/bidrow.toml model --corner CORNER` on commit 8486242,
with the extracted column slice. Model figures are from the model, transistor figures from the
whole macro with the extracted slice.

| Corner | Model (mV) | Transistors (mV) | Error (%) | Latch nodes, model and transistors (mV) | log10 P_err | ngspice CPU (min) |
|---|---|---|---|---|---|---|
| tt | 481.84 | 486.89 | 1.04 | 181.0 and 161.6 | -107.7 | 1.51 |
| ss_cold | 587.87 | 604.10 | 2.69 | 215.6 and 183.6 | -121.4 | 1.22 |
| ff_hot | 467.52 | 467.71 | 0.04 | 171.4 and 148.9 | -104.3 | 1.33 |
| sf_cold | 740.46 | 763.88 | 3.07 | 205.4 and 154.5 | -122.7 | 1.18 |
| fs_hot | 326.42 | 328.73 | 0.70 | 147.5 and 144.9 | -72.8 | 1.28 |

Every corner is within the row's 15 % and within 5 %. Two effects that the model leaves out
were measured on the sf_cold run, where it is furthest off:

- The block bench's capacitances close the macro's own charge balance up to the SAE edge (0.25
  ns after the wordline, 11.96 fC removed against 11.95 fC on C1, C_DL and C_X). During the SAE
  edge the nodes gain about 1 fC more than the cell removes, because the latch starts to
  regenerate while its isolation devices are still partly on and kicks back onto the data line
  and bitline. The block bench never fires SAE, so the model is low at SAE.
- The block bench's cell removes 2.5 % more charge over the window than the macro's (18.73
  against 18.27 fC), because its VDDP is 9 mV higher at the wordline edge and the macro's VDDP
  droops a further 25 mV as SAE fires. This works the other way and partly cancels the kickback.

The same kickback moves the transistor latch nodes to 155 mV at sf_cold, against the model's
205 mV. The model's latch-node differential is up to 33 % high, and the argument of P_err with
it. With the transistor figure in its place, P_err is still under 1e-70 at every corner.

The planted SAE fault (SAE from the dummy wordline) moves the model with the macro. The same
command at tt, in a copy of commit 8486242 with tests/faults/sae_from_dummy_wordline.patch
applied, gives 266.44 mV from the model against 269.69 mV on transistors (1.2 %) and P_err
2.8e-15, against 481.84 mV, 486.89 mV and 2.1e-108 without it.
