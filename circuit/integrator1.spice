* ----------------------------------------------------------------------------
* integrator1.spice    first integrator, bootstrapped input sampling
* ----------------------------------------------------------------------------

.subckt integrator1 vdd vss vinp vinn x1p x1n vrefp vrefn vcmi vocm ibias
+ phi1 phi1b phi2 phi2b phi1e phi2e selp selpb seln selnb rst rstb pd

* input sampling switches
Xbootp vdd vss vinp botp phi1 phi1b pd bootswitch
Xbootn vdd vss vinn botn phi1 phi1b pd bootswitch

* capacitors, DAC and reset switches
Xnet vdd vss botp botn sump sumn x1p x1n vrefp vrefn vcmi phi1e phi2e
+ selp selpb seln selnb rst rstb int1_network

* amplifier, inverting from sump to x1p
Xota vdd vss sumn sump x1p x1n ibias vocm phi1 phi1b phi2 phi2b pd ota

.ends integrator1
