SPANLO core transconductance into 50 ohm

.include ip/lna_core.sp
.include bench/reference.sp

.csparam irefnom=irefnom
.csparam supply=vdd

* supply and reference
VSUPPLY VDD 0 {vdd}
XREF IREFS VDD 0 reference_vdd
VIREF IREFS IREF 0

* core awake with the fast start off (EN and FASTB high, ENB and FAST low), M2's gate on the supply
XDUT G BIAS X D IREF 0 0 VDD VDD 0 lna_core

* Start every op near the bias. The filter node is reached only through Rf's hundreds of
* kilohms, and from zero Newton on the extracted core can stall in source stepping.
.nodeset v(iref)=0.75 v(g)=0.75 v(bias)=0.75

* gate bias from BIAS through an inductor of Ls1's value, source of 50 ohm through a blocking cap
LGATE BIAS G 1.688n
CIN SRC G 100p
RSOURCE IN SRC 50
V1 IN 0 dc 0 ac 1

* drain fed through a choke, 50 ohm load at RF through a blocking cap
LCHOKE VDD D 1u
COUT D LOAD 100p
RLOAD LOAD SENSE 50
VSENSE SENSE 0 0

.control
set num_threads=1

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
let iref_dc = i(viref)
let supply_dc = -i(vsupply)
let g_dc = v(g)
let x_dc = v(x)
let d_dc = v(d)
if abs(iref_dc/irefnom - 1) <= 0.01
  set trimmed
end
echo "core: IREF $&iref_dc A, supply $&supply_dc A, G at $&g_dc V, X at $&x_dc V, D at $&d_dc V"

* transconductance from the gate voltage to the load current
ac lin 1 6g 6g
let gm_ms = 1000*abs(i(vsense)/v(g))

* Print no figure when the trim missed by more than 1%, so the row fails.
if $?trimmed
  echo "gm_6g_ms = $&gm_ms"
else
  echo "core: IREF trim missed"
end
.endc
.end
