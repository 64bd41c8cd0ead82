* SPANLO core devices

.subckt lna_core G BIAS X D IREF ENB FAST FASTB VDD VSS

* Split M1 and M2 into instances of 8 or 9 fingers. The kit's RF model adds a fixed 40 ohm
* gate resistance to every instance whatever its finger count, which as one instance would add
* about 3 dB of noise figure.

* input device, 108 fingers of 2.18 um in all: gm/ID 7.4 at 12 mA leaves the slow corners
* enough drain voltage, Cgg 324 fF
XM1A X G VSS VSS sg13_lv_nmos w=19.62u l=0.13u ng=9 rfmode=1
XM1B X G VSS VSS sg13_lv_nmos w=19.62u l=0.13u ng=9 rfmode=1
XM1C X G VSS VSS sg13_lv_nmos w=19.62u l=0.13u ng=9 rfmode=1
XM1D X G VSS VSS sg13_lv_nmos w=19.62u l=0.13u ng=9 rfmode=1
XM1E X G VSS VSS sg13_lv_nmos w=19.62u l=0.13u ng=9 rfmode=1
XM1F X G VSS VSS sg13_lv_nmos w=19.62u l=0.13u ng=9 rfmode=1
XM1G X G VSS VSS sg13_lv_nmos w=19.62u l=0.13u ng=9 rfmode=1
XM1H X G VSS VSS sg13_lv_nmos w=19.62u l=0.13u ng=9 rfmode=1
XM1I X G VSS VSS sg13_lv_nmos w=19.62u l=0.13u ng=9 rfmode=1
XM1J X G VSS VSS sg13_lv_nmos w=19.62u l=0.13u ng=9 rfmode=1
XM1K X G VSS VSS sg13_lv_nmos w=19.62u l=0.13u ng=9 rfmode=1
XM1L X G VSS VSS sg13_lv_nmos w=19.62u l=0.13u ng=9 rfmode=1

* cascode, gate at the supply, 64 fingers of 3.28 um at gm/ID 7: any wider loads D and costs K
* at fast_cold
XM2A D VDD X VSS sg13_lv_nmos w=26.24u l=0.13u ng=8 rfmode=1
XM2B D VDD X VSS sg13_lv_nmos w=26.24u l=0.13u ng=8 rfmode=1
XM2C D VDD X VSS sg13_lv_nmos w=26.24u l=0.13u ng=8 rfmode=1
XM2D D VDD X VSS sg13_lv_nmos w=26.24u l=0.13u ng=8 rfmode=1
XM2E D VDD X VSS sg13_lv_nmos w=26.24u l=0.13u ng=8 rfmode=1
XM2F D VDD X VSS sg13_lv_nmos w=26.24u l=0.13u ng=8 rfmode=1
XM2G D VDD X VSS sg13_lv_nmos w=26.24u l=0.13u ng=8 rfmode=1
XM2H D VDD X VSS sg13_lv_nmos w=26.24u l=0.13u ng=8 rfmode=1

* mirror, three of M1's fingers: 1:36 by area, 1:30 in current with M1's lower drain voltage
XMB MG MG VSS VSS sg13_lv_nmos w=6.54u l=0.13u ng=3

* bias filter, 408 kohm with 10 pF: 4.1 us at typ, 3.2 us at fast_cold
XRF MG BIAS VSS rhigh w=0.5u l=150u
XCF BIAS VSS cap_cmim w=81.65u l=81.65u

* Switch IREF with a PMOS because the mirror gate sits near 0.81 V at slow_cold, too high for an
* NMOS pass gate at 1.08 V. 60 um keeps its drop near 40 mV there, so the reference keeps about
* 0.2 V across it. With 20 um the drop was 0.11 V, and a reference with its gate held from VSS
* could no longer reach 0.44 mA at slow_hot.
XSI MG ENB IREF VDD sg13_lv_pmos w=60u l=0.13u ng=12

* sleep pull-downs, long so that their leakage at BIAS stays far below Rf's current
XPM MG ENB VSS VSS sg13_lv_nmos w=1u l=0.5u
XPB BIAS ENB VSS VSS sg13_lv_nmos w=1u l=0.5u

* fast start across Rf: about 2 kohm with Cf charges BIAS in tens of ns, and its charge on
* 10 pF is about 0.05 mV
XTN MG FAST BIAS VSS sg13_lv_nmos w=2u l=0.13u
XTP MG FASTB BIAS VDD sg13_lv_pmos w=4u l=0.13u
.ends lna_core
