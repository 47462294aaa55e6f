* sense amplifier offset

.include "$ROOT/spice/col_slice.spice"
.include "$ROOT/spice/dout.spice"

* bitline load
* 15 fF a bitline, about 4 fF of pass-gate drains from 16 cells and the rest met1.
* The 10 kOhm source stands in for a weak cell and settles the line in about 1 ns.
.param cbl=15f
.param rsrc=10k

* read common mode
* The latch nodes sit 0.05 to 0.27 V under the supply when SAE fires (access bench, extracted
* slice, five corners), so the inputs step down 0.2 V.
.param vcm_drop=0.2

* supplies
Vvdd VDD 0 {vdd}
Vvddp VDDP 0 {vdd}
Vvss VSS 0 0
Vbench VBENCH 0 {vdd}

* bitline sources
* The common mode steps down once precharge is off, and the two DC sources split it by
* half the differential each way, so the search can alter them between runs.
Vcm CM 0 PWL(0 {vdd} 1.05n {vdd} 1.25n {vdd-vcm_drop})
Vdp SRCP CM DC 0
Vdn SRCN CM DC 0
Rbl SRCP BL0 {rsrc}
Rblb SRCN BLB0 {rsrc}

Cbl0 BL0 VSS {cbl}
Cblb0 BLB0 VSS {cbl}
Cbl1 BL1 VSS {cbl}
Cblb1 BLB1 VSS {cbl}

* sense enable
* buf_2 gives 0.13 ns 10-90 at tt and 0.21 ns at ss_cold into the slice and output latch,
* against 0.14 and 0.18 ns from se_delay in the macro.
Vsaein SAEIN 0 PWL(0 0 3.5n 0 3.55n {vdd})
Xsaebuf SAEIN VSS VSS VBENCH VBENCH SAE sky130_fd_sc_hd__buf_2

Xslice BL0 BLB0 BL1 BLB1 PCB S0 S0B S1 S1B D WEI SAE SO SOB VDD VDDP VSS col_slice

* output latch and its load
Xdout SO SOB SAE SLPL Q VDD VSS dout
Xqinv Q VSS VSS VDD VDD QB sky130_fd_sc_hd__inv_2
Cq Q VSS 10f

* pin drivers on the bench supply
* Keep them after the slice and the output latch. Mismatch is drawn in netlist order, so a
* device placed ahead of those changes every sample's draw.

* precharge off at 1 ns
* buf_6 gives 0.13 ns 10-90 at tt and 0.22 ns at ss_cold, against 0.15 and 0.20 ns from ctrl in
* the macro. 39 fF stands for the PCB pins of the other seven slices, the replica column and
* 55 um of wire.
Vpcbin PCBIN 0 PWL(0 0 1n 0 1.05n {vdd})
Xpcbbuf PCBIN VSS VSS VBENCH VBENCH PCB sky130_fd_sc_hd__buf_6
Cpcb PCB VSS 39f

* column 0 selected for a read, write and sleep off
* buf_2 is about as strong as the macro's driver of each static pin, or stronger.
Xs0buf VBENCH VSS VSS VBENCH VBENCH S0 sky130_fd_sc_hd__buf_2
Xs0bbuf VSS VSS VSS VBENCH VBENCH S0B sky130_fd_sc_hd__buf_2
Xs1buf VSS VSS VSS VBENCH VBENCH S1 sky130_fd_sc_hd__buf_2
Xs1bbuf VBENCH VSS VSS VBENCH VBENCH S1B sky130_fd_sc_hd__buf_2
Xdbuf VSS VSS VSS VBENCH VBENCH D sky130_fd_sc_hd__buf_2
Xweibuf VSS VSS VSS VBENCH VBENCH WEI sky130_fd_sc_hd__buf_2
Xslplbuf VSS VSS VSS VBENCH VBENCH SLPL sky130_fd_sc_hd__buf_2

* Start Q low. The output latch is symmetric, so the operating point can
* otherwise land on its metastable point.
.nodeset v(Q)=0

.control
set num_threads=1

* resolve at 100 mV
echo "resolve run at 100 mV"
alter vdp dc = 0.05
alter vdn dc = -0.05
tran 5p 4.5n
let half = v(vdd)[0]/2
let isae = length(time) - mean(v(sae) gt half)*length(time)
let iso = length(time) - mean(v(so) gt half)*length(time)
let tsae = time[isae-1] + (half - v(sae)[isae-1])*(time[isae] - time[isae-1])/(v(sae)[isae] - v(sae)[isae-1])
let tso = time[iso-1] + (half - v(so)[iso-1])*(time[iso] - time[iso-1])/(v(so)[iso] - v(so)[iso-1])
let tres = (tso - tsae)*1e9
set tres_ns = $&tres
destroy all

* bisect the differential
* SO high means the differential is above the offset. Ten steps over 160 mV give 0.16 mV.
let low = -0.08
let high = 0.08
let step = 0
while step < 10
  let mid = (low + high)/2
  alter vdp dc = $&mid/2
  alter vdn dc = -$&mid/2
  tran 5p 4.5n
  let last = length(v(so)) - 1
  if v(so)[last] > v(sob)[last]
    let high = mid
  else
    let low = mid
  end
  echo "step $&step: $&mid V"
  destroy all
  let step = step + 1
end

* report
let offset = 500*(low + high)
echo "offset_mv = $&offset"
echo "t_resolve_ns = $tres_ns"

* report the analysis time for the CPU table
rusage time
.endc

.end
