* IREF trim

* Trim the reference gate to the nominal IREF by secant steps from near the answer, so that
* every op starts close to the bias. An op far from it can take a minute on the extracted core.
* Stop once IREF is within 10 ppm, because each further op costs a second or more.
* The testbench gives trimstart, the gate voltage to start from, as a .csparam.
.control
set num_threads=1
let previous = trimstart - 0.05
let middle = trimstart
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
  if abs(error) < 1e-5*irefnom
    break
  end
  if abs(error - previous_error) > 1e-12
    let next = middle - error*(middle - previous)/(error - previous_error)
    let previous = middle
    let previous_error = error
    let middle = max(0.2, min(next, supply - 0.1))
  end
end
alter @v.xref.vset[dc] = $&middle
.endc
