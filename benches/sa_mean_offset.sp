* sense amplifier mean offset from the drawn pair

.include "$ROOT/spice/senseamp.spice"
.include "$ROOT/spice/dout.spice"

* data line load
* 15 fF stands for the selected bitline seen through the open mux, and the 10 kOhm source for a
* weak cell, as in the slice's offset bench.
.param cdl=15f
.param rsrc=10k
.param vcm_drop=0.2

* supplies
Vvdd VDD 0 {vdd}
Vvddp VDDP 0 {vdd}
Vvss VSS 0 0
Vdrv VDRV 0 {vdd}

* data line sources
* The common mode steps down 0.2 V to where the latch nodes sit when SAE fires, and the two DC
* sources split the differential so that the search can alter them between runs.
Vcm CM 0 PWL(0 {vdd} 1.05n {vdd} 1.25n {vdd-vcm_drop})
Vdp SRCP CM DC 0
Vdn SRCN CM DC 0
Rdl SRCP DL {rsrc}
Rdlb SRCN DLB {rsrc}
Cdl DL VSS {cdl}
Cdlb DLB VSS {cdl}
Vslpl SLPL 0 0

* sense enable through a buffer
Vsaein SAEIN 0 PWL(0 0 3.5n 0 3.55n {vdd})
Xsaebuf SAEIN VSS VSS VDRV VDRV SAE sky130_fd_sc_hd__buf_2

Xsa DL DLB SAE SO SOB VDDP VDD VSS senseamp

* output latch and its load
Xdout SO SOB SAE SLPL Q VDD VSS dout
Xqinv Q VSS VSS VDD VDD QB sky130_fd_sc_hd__inv_2
Cq Q VSS 10f

* Start Q low. The output latch is symmetric, so the operating point can
* otherwise land on its metastable point.
.nodeset v(Q)=0

.control
set num_threads=1
set fingers = ( xnl1a xnl1b xnr1a xnr1b xnr2a xnr2b xnl2a xnl2b )

* check the fingers' drawn diffusion lengths
foreach finger $fingers
  set device = m.xsa.{$finger}.msky130_fd_pr__nfet_01v8
  let sa = @{$device}[sa]
  let sb = @{$device}[sb]
  if sa <= 0 or sb <= 0
    echo "error: $finger has no sa or sb"
    quit 1
  end
end

* search with the drawn sa/sb, then with them left off
let pass = 0
let low_high = 0
let high_high = 0
while pass < 2
  if pass = 1
    foreach finger $fingers
      set device = m.xsa.{$finger}.msky130_fd_pr__nfet_01v8
      alter $device sa = 0
      alter $device sb = 0
    end
  end

  * make sure the range holds the offset
  * SO high means the differential is above the offset.
  let low = -0.02
  let high = 0.02
  alter vdp dc = $&low/2
  alter vdn dc = -$&low/2
  tran 5p 4.5n
  let last = length(v(so)) - 1
  let low_high = v(so)[last] gt v(sob)[last]
  destroy all
  alter vdp dc = $&high/2
  alter vdn dc = -$&high/2
  tran 5p 4.5n
  let last = length(v(so)) - 1
  let high_high = v(so)[last] gt v(sob)[last]
  destroy all
  if low_high or not high_high
    echo "error: offset outside -20 to 20 mV"
    quit 1
  end

  * bisect the differential, 12 steps over 40 mV to 0.01 mV
  let step = 0
  while step < 12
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
    destroy all
    let step = step + 1
  end

  let offset = 500*(low + high)
  if pass = 0
    echo "mean_offset_mv = $&offset"
  else
    echo "stress_free_offset_mv = $&offset"
  end
  let pass = pass + 1
end

rusage time
.endc

.end
