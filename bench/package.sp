* Package and pads

* The bond wire has the inductor's loss model with no corner multipliers, because the package's
* 500 pH and 150 fF are fixed by the specification and must not move with the IP's lumped parts.
.subckt bondwire A B SUB l=500p q=40 fq=6g csub=0
.param rseries = {2*3.14159265*fq*l/(2*q)}
.param rparallel = {2*3.14159265*fq*l*2*q}

L1 A mid {l}
R1 mid B {rseries} tc1=3.9e-3
R2 A B {rparallel}
C1 A SUB {csub/2+1e-18}
C2 B SUB {csub/2+1e-18}
.ends bondwire

* RF, supply and ground bond wires of 500 pH with Q 40 at 6 GHz, and 150 fF pads with Q 20
* at 6 GHz. The four ground wires run in parallel, as do the two supply wires.
.subckt package RF_BOARD RF_CHIP VDD_BOARD VDD_CHIP VSS_BOARD VSS_CHIP

* RF pad and wire
XWRF RF_BOARD RF_CHIP VSS_CHIP bondwire l=500p q=40 fq=6g
CPADRF RF_CHIP PADRF 150f
RPADRF PADRF VSS_CHIP 8.84

* supply pad and wires
XWVDD1 VDD_BOARD VDD_CHIP VSS_CHIP bondwire l=500p q=40 fq=6g
XWVDD2 VDD_BOARD VDD_CHIP VSS_CHIP bondwire l=500p q=40 fq=6g
CPADVDD VDD_CHIP PADVDD 150f
RPADVDD PADVDD VSS_CHIP 8.84

* ground wires
XWVSS1 VSS_BOARD VSS_CHIP VSS_CHIP bondwire l=500p q=40 fq=6g
XWVSS2 VSS_BOARD VSS_CHIP VSS_CHIP bondwire l=500p q=40 fq=6g
XWVSS3 VSS_BOARD VSS_CHIP VSS_CHIP bondwire l=500p q=40 fq=6g
XWVSS4 VSS_BOARD VSS_CHIP VSS_CHIP bondwire l=500p q=40 fq=6g
.ends package
