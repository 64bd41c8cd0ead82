* SPANLO LNA

* The loop secondaries end on ports of their own (S1 at the gate, S2 at the cascode node) so
* that the loop testbench can break them. The lna subcircuit closes them onto G and X.
.subckt lna RFIN RFOUT IREF EN FAST DVDD VDD VSS
XOPEN RFIN RFOUT IREF EN FAST DVDD VDD VSS G G X X OUT lna_open
.ends lna

* OUT is a port so that the gain-switched top level can hang its step there.
.subckt lna_open RFIN RFOUT IREF EN FAST DVDD VDD VSS S1 G S2 X OUT

* L1 notch at the pad
XNOTCH RFIN VSS notch

* input coupling, 0.81 pF, in series with Ls1 a high-pass at L1. Its corner sits low enough
* that L and the MIMs 10% down still leave 10 dB at 3.5 GHz at slow_hot.
XCIN RFIN G cap_cmim w=23.24u l=23.24u

* T1, negative loop: n1/k1 = 13.1 sets Rin near 50 ohm at the boosted Gm of the slow corners
XT1 P1 OUT S1 BIAS VSS transformer lp=0.153n ls=1.688n k=0.2544 q=10 cps=15f csubp=10f csubs=40f

* T2, positive loop around M1: k2/n2 = 0.345. A large Ls2 draws less of X's own swing, so
* more of the induced current reaches M2. The stacked windings' k of 0.85 is the most that a
* 10% spread keeps below 0.94.
XT2 D P1 S2 B2 VSS transformer lp=0.988n ls=5.982n k=0.85 q=10 cps=50f csubp=10f csubs=20f

* Damp Lp2 with about 81 ohm because the primaries and the drawn core's C_D resonate near
* 10 GHz, where the peak current coupled back through T1 pulls K below 1.
XRDP D P1 VSS rppd w=6u l=1.596u

* Ls2 blocking cap, 40 pF puts its series resonance at 0.33 GHz
XCB2 B2 VSS cap_cmim w=163.3u l=163.3u

* core
XCORE G BIAS X D IREF ENVB FASTV FASTVB VDD VSS lna_core

* controls into the supply's domain. The core takes only the complement of EN.
XDEN EN DVDD ENV ENVB VDD VSS ctrl_driver
XDFAST FAST DVDD FASTV FASTVB VDD VSS ctrl_driver

* load and output coupling, 6.0 nH with 3.5 pF
XLLOAD VDD OUT VSS inductor l=6.043n q=10 csub=20f
XCOUT OUT RFOUT cap_cmim w=48.31u l=48.31u

* Damp the load with about 210 ohm because the bare current-source output leaves |S22| near 1,
* and with T1's reverse path K falls below 1. Silicided poly, whose +3100 ppm/K lowers the
* resistance by a fifth at -40 C, where the transistors' gain and the loops are strongest, and
* raises it at 85 C, where S21 is least. 1 um carries the current of Lload's DC drop (about
* 0.14 V across 145 ohm at the least, under 1 mA) at under half of the kit's 2 mA/um.
XRDAMP VDD OUT VSS rsil w=1u l=29.5u

* supply decoupling
XCDEC VDD VSS cap_cmim w=150u l=150u

* estimated wire loads
CWG G VSS 20f
CWB BIAS VSS 20f
CWX X VSS 20f
CWD D VSS 20f
CWO OUT VSS 20f
CWI IREF VSS 5f
CWENB ENVB VSS 10f
CWF FASTV VSS 10f
CWFB FASTVB VSS 10f
.ends lna_open
