* ----------------------------------------------------------------------------
* integrator2.spice    second integrator, bootstrapped x1 sampling
* ----------------------------------------------------------------------------

.subckt integrator2 vdd vss x1p x1n x2p x2n vrefp vrefn vcmi vocm ibias
+ phi1 phi1b phi2 phi2b phi1e phi2e selp selpb seln selnb rst rstb pd

* x1 sampling switches
Xbootp vdd vss x1p botp phi1 phi1b pd bootswitch
Xbootn vdd vss x1n botn phi1 phi1b pd bootswitch

* Cs2 bottom plates to vocm in phase 2
Xvocm vdd vss vocm botp botn phi2 phi2b pd vocmswitch

* capacitors, DAC and reset switches
Xnet vdd vss botp botn sump sumn x2p x2n vrefp vrefn vcmi phi1
+ phi1e phi2e selp selpb seln selnb rst rstb int2_network

* amplifier, inverting from sump to x2p
Xota vdd vss sumn sump x2p x2n ibias vocm phi1 phi1b phi2 phi2b pd ota

.ends integrator2
