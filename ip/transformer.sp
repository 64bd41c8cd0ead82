* Lumped two-winding transformer

* Corner multipliers of the windings' L, the coupling and Q, 1 in the nominal netlist. They
* move as in the inductor.
.param scale_l=1 scale_k=1 scale_q=1

* Dots are on P1 and S1. Each winding has Q = q at fq, split between a series metal loss
* (aluminium temperature coefficient) and a parallel substrate loss, as in the inductor.
* cps is the capacitance between the windings, half at each pair of ends.
.subckt transformer P1 P2 S1 S2 SUB lp=0.3n ls=1n k=0.5 q=10 fq=6g cps=20f csubp=10f csubs=20f
.param lpeff = {lp*scale_l}
.param lseff = {ls*scale_l}
.param keff = {k*scale_k}
.param qeff = {q*scale_q}
.param rseriesp = {2*3.14159265*fq*lpeff/(2*qeff)}
.param rparallelp = {2*3.14159265*fq*lpeff*2*qeff}
.param rseriess = {2*3.14159265*fq*lseff/(2*qeff)}
.param rparallels = {2*3.14159265*fq*lseff*2*qeff}

* primary
LP P1 midp {lpeff}
RP1 midp P2 {rseriesp} tc1=3.9e-3
RP2 P1 P2 {rparallelp}

* secondary
LS S1 mids {lseff}
RS1 mids S2 {rseriess} tc1=3.9e-3
RS2 S1 S2 {rparallels}

KPS LP LS {keff}

* interwinding capacitance
C1 P1 S1 {cps/2+1e-18}
C2 P2 S2 {cps/2+1e-18}

* substrate capacitance
C3 P1 SUB {csubp/2+1e-18}
C4 P2 SUB {csubp/2+1e-18}
C5 S1 SUB {csubs/2+1e-18}
C6 S2 SUB {csubs/2+1e-18}
.ends transformer
