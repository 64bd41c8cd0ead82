SPANLO stability, amplifier alone

.include ip/inductor.sp
.include ip/transformer.sp
.include ip/notch.sp
.include ip/lna_core.sp
.include ip/lna.sp
.include bench/package.sp
.include bench/reference.sp

.csparam irefnom=irefnom
.csparam supply=vdd

* supply, package and reference
VDD VDDB 0 {vdd}
XPKG RFB RFIN VDDB VDD 0 VSS package
XREF IREFS VDD VSS reference_vdd
VIREF IREFS IREF 0

* amplifier
XDUT RFIN RFOUT IREF VDD VSS lna

* Start every op near the bias. The filter node is reached only through Rf's hundreds of
* kilohms, and from zero Newton on the extracted core can stall in source stepping.
.nodeset v(iref)=0.75 v(xdut.g)=0.75 v(xdut.xopen.bias)=0.75

* ports: 1 on the board, 2 at the output on the on-chip ground
V1 RFB 0 dc 0 ac 1 portnum 1 z0 50
V2 RFOUT VSS dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Trim the reference gate to the nominal IREF by secant steps from near the answer, so that
* every op starts close to the bias. An op far from it can take a minute on the extracted core.
let previous = 0.70
let middle = 0.75
let previous_error = 0
let error = 0
let next = 0
alter @v.xref.vset[dc] = $&previous
op
let previous_error = i(viref) - irefnom
destroy
repeat 8
  alter @v.xref.vset[dc] = $&middle
  op
  let error = i(viref) - irefnom
  destroy
  if abs(error - previous_error) > 1e-12
    let next = middle - error*(middle - previous)/(error - previous_error)
    let previous = middle
    let previous_error = error
    let middle = max(0.2, min(next, supply - 0.1))
  end
end
alter @v.xref.vset[dc] = $&middle
op
let iref = i(viref)
let iref_target = irefnom
wrdata op.dat iref iref_target

* sweep with 1.575 GHz on the grid
sp lin 781 0.5g 20g
let s11 = S_1_1
let s21 = S_2_1
let s12 = S_1_2
let s22 = S_2_2
wrdata stab.dat s11 s21 s12 s22
.endc
.end
