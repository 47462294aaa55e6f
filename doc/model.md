# Read path error model

The model predicts the bitline differential that a read has built up when SAE fires, and from it
the chance that one bit reads wrong. It runs as the `model` bench of `signoff/bidrow.toml`, which
calls `python3 -m bidrow.model run` once at every corner. The prediction comes from block benches
alone, which the command simulates at the corner it is given, so every term belongs to that corner
and none is shared with another bench. The same command then runs the whole macro's read of the
access stimulus, only to compare, and nothing of that read enters the prediction. It describes a
read with no write before it, the access bench's first read; the larger differential of the
first read after a write, whose replica trips later, is outside what it describes.

## Equations

The develop window is taken from one timing bench of the read path, which holds the wordline path
and the replica path on the same clock edge:

    window = t_SAE,50% - t_WL,50%

The same bench gives the wordline's falling edge. The edge starts where the wordline last sits
within 5 % of the supply of its peak, and ends where it reaches 5 % of the supply. The timing
bench's wordline V_WL(t) is moved onto the column bench's time so that the two rising 50 % points
meet.

The read cell pulls its bitline through a wordline that rises on a real edge. The column bench
holds its wordline (V_WL,col) open, and its cell current I_col(t) is weighted by the cell's own
current at the timing bench's wordline against that at the open one:

    I_cell(t) = w(t) I_col(t)
    w(t) = 1                                                   before the falling edge
    w(t) = I_c(V_WL(t), V_BL(t)) / I_c(V_WL,col(t), V_BL(t))   during the edge
    w(t) = 0                                                   after the edge

where I_c is the cell's current table and V_BL the read bitline's voltage in the column bench.
When the wordline closes after SAE, w stays 1 over the window and the prediction is that of an
open wordline. The charge that the cell removes in the window is

    Q = integral of I_cell dt, from the start of the wordline edge to t_WL,50% + window
    t_eff = Q / I_read

where I_read is the peak cell current over that time. The rising edge couples a charge Q0 back
onto the bitline, and a falling edge inside the window takes it off again at the same rate per
volt. The 15 cells of opposite data in the column leak I_leak each onto the other bitline, so the
differential current into the bitline pair is

    I(t) = I_cell(t) - (Q0 / V_WL,swing) dV_WL/dt - 15 I_leak

with dV_WL/dt from the column bench's rising edge and the timing bench's falling edge. Both edges
count from 5 % of the supply into the edge, so a whole pulse couples no net charge.

The bitline is two nodes. The first is the array side of the bitline (C1). The second holds the
data line and the latch nodes (C2 = C_DL + C_X), behind the column mux and the isolation devices:

    C1 dV1/dt = I - G (V1 - V2)
    C2 dV2/dt = G (V1 - V2)
    G = G0 + G1 V1 + G2 V1^2
    tau_X dV_X/dt = V2 - V_X,  tau_X = R_iso C_X

V1 at the end of the window is the bitline differential at SAE (model_bl_diff_mv), and V_X the
latch-node differential. The mux is a transmission gate. Its PMOS loses overdrive as the bitline
falls, and its NMOS starts to conduct once the swing passes its threshold, so the conductance first
falls with the swing and then levels out, which the quadratic term follows over the fixed fit span.

Once the wordline has closed, only leakage drives the two nodes, and they share the charge through
G until SAE. A current I held for a time t_on and then stopped leaves both nodes at
I t_on / (C1 + C2) after a wait that is long against C1 C2 / ((C1 + C2) G).

The read fails when the latch-node differential, less the sense amplifier's mean offset in the
worse direction, falls inside the spread of the offset, the cell current and the input noise:

    P_err = Phi(-(V_X - |mu_os|) / sqrt(sigma_os^2 + sigma_cell^2 + v_n^2))
    sigma_cell = V_X sigma_I / I_read

## Where each term comes from

Every run writes its decks and logs into its own folder under
`build/signoff/bidrow.sim.model/spec/model/CORNER/`. The decks take their blocks from
`$SIGNOFF_NETLIST` (the extracted column slice included) and the levels array16x16 and rowdec from
`spice/`. Inputs come through sky130_fd_sc_hd__buf_2 on a bench supply at the corner's voltage.

| Term | Deck | How it is taken |
|---|---|---|
| window, V_WL(t), falling edge | timing.sp | The 14 input flops, ctrl, the row decoder and the read row (its 16 cells and the array's wordline wire) on one side, dummy_wl, se_delay and SAE's load (eight slices, eight output latches) on the other, all on VDDP through pgate, with the macro's wire loads from `spice/bidrow.spice`. SAE comes from the replica bitline through se_delay, as designed. One clock edge reads word 30, the first read of the access stimulus. The read row's wordline is saved for its falling edge. |
| I_c | cell_wordline.sp | One cell holding the read's data. Its pass gate's drain current is swept by DC over the wordline from 0 to VDD in 60 steps, at read bitline levels from VDD/6 to VDD in steps of VDD/12 with the other bitline at VDD. The table is read bilinearly and held at its edges. |
| I_cell(t), I_read, t_eff, I_leak | column_on.sp | The row decoder on VDDP through the header, the array with the access bench's preset, and the read column's slice and output latch. The read cell's wordline comes from its own wldrv. The cell current is the pass gate's drain current, and the leakage that of a cell of opposite data before the edge. |
| C1, Q0 | column_off.sp | The same bench with both mux selects off. Q = C1 V1 + Q0 is fitted over the fit span. |
| C_DL, C_X, R_iso | column_on.sp | The charge that leaves the bitline is fitted as C_DL V_DL + C_X V_X, and R_iso as the integral of the isolation devices' voltage drop over C_X V_X. |
| G0, G1, G2 | column_on.sp | V2 is the charge-weighted mean of the data line and the latch nodes. C2 V2 is fitted as the integral of G (V1 - V2), which is linear in G0, G1 and G2. |
| sigma_I | cell.sp | One cell at its read bias. The read current is simulated again with the pass gate's and then the pull-down's threshold raised by 10 mV, and each slope is scaled by that device's threshold sigma from the kit's mismatch law (below). |
| mu_os, sigma_os | offset_schematic.sp, offset_1.sp to offset_10.sp | Offset by bisection of a source differential, below. |
| v_n | noise.sp | `.noise` of the enabled sense amplifier at its balance point, loaded by its output latch, integrated from 1 kHz to 1 THz. |

Every fit of the column bench runs from its own wordline's 50 % point over a fixed 0.45 ns. That
span holds the longest develop window of the timing bench over the five corners (0.418 ns at
ss_cold), so the fitted swing covers the swing that the model integrates over at every corner. The
bench fails if its wordline closes inside the span, and the fit fails if the conductance law turns
negative within the fitted swing. The column bench's wordline stays open to 2.5 ns, so a close
enters the prediction through w(t) alone. After a close, V1 falls back towards V2 and stays
inside the fitted swing.

The cell's threshold sigma is read at every run from the kit's `models_global.spice` (the matching
constant sw_mm_vth0_sky130_fd_pr__nfet_01v8) and the delvto line of the nfet_01v8 subcircuit in
`models_fet.spice`:

    sigma(V_th) = A / sqrt(w l) (0.064/l + 0.992)(0.245/w + 0.965)(0.056/(w l) + 0.999)

with w and l in um, so 16.1 mV for the 0.42/0.5 pass gate.

### Offset

The offset fixture drives two inputs from a common-mode source, which drops by 0.2 V before SAE as
in a read, through 10 kohm and 15 fF each, and loads the amplifier with its output latch. Ten
transients in one run bisect the input differential at which SO wins over +-80 mV, to 0.16 mV.

- offset_schematic.sp holds the schematic sense amplifier of `spice/senseamp.spice` as the file
  stands at run time, at the kit's nominal models. Its offset is that of the drawn pair's
  diffusion lengths, which the schematic carries on the pair's devices and the extracted slice
  does not.
- offset_1.sp to offset_10.sp hold the extracted column slice with the kit's mismatch switched on.
  Each writes its own copy of the simulation header with `.param MC_MM_SWITCH=1` in place of 0 and
  `.option seed=N`, for the fixed seeds 1 to 10. The sample mean holds the extracted layout's own
  offset, and the sample sigma is sigma_os.

The mean offset is the sum of the two, mu_os = schematic nominal + sample mean, because the two
causes are separate and small. Ten samples fix sigma_os to within 0.69 to 1.83 times its value
(95 %) and the sample mean to about sigma_os / 3. The sign of mu_os does not matter to P_err, which
takes it against the read.

The noise is an estimate. ngspice has no periodic noise analysis, so the latch is taken as a
single-pole regenerative pair, for which the integrated output noise at the balance point equals
the input-referred noise of the decision.

### Transistor read

read.sp is the whole macro with the access bench's preset and stimulus, steps of at most 10 ps,
first read (word 30, row 15, column 0, the cell holding 1 against 15 cells of 0). Its bitline
differential at SAE is tran_bl_diff_mv, its SAE minus WL at 50 % is tran_window_ns, and its
wordline's falling 50 % point less SAE's is tran_wl_close_ns.

## Running it

    make model CORNER=fs_hot

runs the bench at one corner (tt by default), and `signoff sim signoff/bidrow.toml model --corner
CORNER` does the same. It prints these figures once each, its progress on stderr, and exits
non-zero when a simulation fails.

| Figure | Meaning |
|---|---|
| model_bl_diff_mv | V1 at SAE, from the model |
| tran_bl_diff_mv | Bitline differential at SAE in the transistor read |
| bl_diff_error_pct | abs(model - transistors) / transistors, judged by the model_bl_diff row |
| p_error, log10_p_error | Read error probability per bit |
| model_window_ns, tran_window_ns | SAE minus WL at 50 %, timing bench and transistor read |
| model_wl_close_ns, tran_wl_close_ns | The wordline's falling 50 % point minus SAE's, timing bench and transistor read (negative when the wordline closes first) |
| model_latch_diff_mv, tran_latch_diff_mv | Latch-node differential at SAE |
| i_read_ua, t_eff_ns | Peak cell current and effective develop time |
| c_bitline_ff, c_data_latch_ff | C1 and C2 |
| r_mux_iso_kohm, g_swing_us_per_v, g_swing2_us_per_v2 | 1 / G0, G1 and G2 |
| i_leak_pa | Leakage of one cell of opposite data |
| model_mean_offset_mv, sa_offset_sigma_mv | mu_os and sigma_os |
| cell_sigma_mv | sigma_cell |
| sa_noise_estimate_mv | v_n, an estimate |

The `sae_from_dummy_wordline_model` fault of `signoff/bidrow.toml` applies
`tests/faults/sae_from_dummy_wordline.patch`, which fires the macro's SAE from the dummy wordline,
and must fail the model_bl_diff row.

## Results

On the read path as built, RBLB pulls the A2:A1 predecode lines down and the read wordline closes
0.06 to 0.25 ns before SAE, so the model follows the cell current through the wordline's fall and
then lets the two nodes share charge until SAE. Each row comes from the model bench
(`signoff sim signoff/bidrow.toml model` at every corner, commit 7303e93). Model figures are from
the model's block benches, transistor figures from the whole macro's read with the extracted slice
and the rest as schematic. The ngspice CPU time counts every simulation of the command.

| Corner | Model (mV) | Transistors (mV) | Error (%) | Window, model and transistors (ns) | Latch nodes, model and transistors (mV) | mu_os and sigma_os (mV) | log10 P_err | ngspice CPU (min) |
|---|---|---|---|---|---|---|---|---|
| tt | 292 | 289 | 0.781 | 0.351 and 0.347 | 229 and 196 | 0.64 and 6.51 | -170 | 3.40 |
| ss_cold | 284 | 283 | 0.196 | 0.563 and 0.560 | 248 and 216 | 0.58 and 5.96 | -169 | 4.23 |
| ff_hot | 290 | 298 | 2.58 | 0.243 and 0.242 | 195 and 170 | 0.00 and 6.75 | -141 | 3.30 |
| sf_cold | 283 | 276 | 2.75 | 0.500 and 0.494 | 238 and 197 | 0.72 and 5.96 | -181 | 4.28 |
| fs_hot | 240 | 234 | 2.52 | 0.444 and 0.437 | 196 and 175 | 0.86 and 6.94 | -113 | 3.26 |

Every corner is within the row's 15 % and within 3 %. The timing bench's window is 0.2 to 1.6 %
longer than the macro's, and its wordline closes within 0.5 ps of the macro's. The model's
latch-node differential is 12 to 21 % above the transistors', because the column bench never
fires SAE: in the macro the latch starts to regenerate while its isolation devices are still partly
on and kicks charge back onto the data line and bitline during the SAE edge. The argument of P_err
is optimistic by as much. With the transistor latch figure in its place, P_err stays under 1e-60
at every corner.

Before the read wordline was ended from the replica, it closed 192 to 231 ps after SAE, and the
model, run on that design both before and after it learnt the wordline's close (commits c9f5d02
and 6fb6077, tt and fs_hot), gave the same figures to the last digit printed.

The ten-seed sigma_os of 5.96 to 6.94 mV compares with 6.80 to 7.18 mV from the offset bench's
30 samples over the corners (same run), within the spread that ten samples give. The schematic amplifier's nominal
offset from the drawn sa and sb is the mean offset bench's figure (-0.65 to -0.83 mV), and the
extracted slice's sample mean brings mu_os to the values above.

With SAE taken from the dummy wordline (the `sae_from_dummy_wordline_model` fault of the same
run, which applies `tests/faults/sae_from_dummy_wordline.patch` to a copy), the transistor read's
window shrinks and its differential falls, while the model, whose timing bench keeps the designed
SAE path, stays where it was, and the model_bl_diff row fails. In the same command at tt on commit
d9f3b44, the model gave 480.77 mV against 269.69 mV on transistors, 78.3 % apart.
