* Lumped spiral inductor

* Corner multipliers of L and Q, 1 in the nominal netlist. A run moves them with --at or a
* corner's params, because signoff writes those .param lines after the deck and the last one wins.
.param scale_l=1 scale_q=1

* The metal loss sits in series and takes aluminium's temperature coefficient. The substrate
* loss sits in parallel. Each carries half of the loss at fq, so the whole part has Q = q there.
.subckt inductor A B SUB l=1n q=10 fq=6g csub=0
.param leff = {l*scale_l}
.param qeff = {q*scale_q}
.param rseries = {2*3.14159265*fq*leff/(2*qeff)}
.param rparallel = {2*3.14159265*fq*leff*2*qeff}

L1 A mid {leff}
R1 mid B {rseries} tc1=3.9e-3
R2 A B {rparallel}

* substrate capacitance, half at each end
C1 A SUB {csub/2+1e-18}
C2 B SUB {csub/2+1e-18}
.ends inductor
