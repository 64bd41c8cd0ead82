* Control levels from the microcontroller's logic

* DVDD and the three controls as its logic drives them, each through 1 kohm. The mode is set by
* the instance's parameters, and a testbench can alter the sources.
.subckt controls EN FAST LG DVDD VSS en=1 fast=0 lg=0
VDVDD DVDD VSS {dvdd}
VEN ENS VSS {en*dvdd}
REN ENS EN 1k
VFAST FASTS VSS {fast*dvdd}
RFAST FASTS FAST 1k
VLG LGS VSS {lg*dvdd}
RLG LGS LG 1k
.ends controls
