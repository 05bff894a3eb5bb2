* ----------------------------------------------------------------------------
* isoclocksigma.spice    second-order delta-sigma modulator, top level
* ----------------------------------------------------------------------------

.include integrator1.spice
.include integrator2.spice

.subckt isoclocksigma vdd vss vinp vinn vrefp vrefn clk mode pd rst dout dclk

* references and currents
Xbias vdd vss pd ibias1 ibias2 vcmi vocm bias

* phases and DAC select
Xclock vdd vss clk mode pd rst dout phi1 phi1b phi1e phi2 phi2b phi2e
+ selp selpb seln selnb dclk rstb clockgen

* loop
Xint1 vdd vss vinp vinn x1p x1n vrefp vrefn vcmi vocm ibias1
+ phi1 phi1b phi2 phi2b phi1e phi2e selp selpb seln selnb rst rstb pd integrator1
Xint2 vdd vss x1p x1n x2p x2n vrefp vrefn vcmi vocm ibias2
+ phi1 phi1b phi2 phi2b phi1e phi2e selp selpb seln selnb rst rstb pd integrator2
Xquant vdd vss x2p x2n phi1 rst pd dout doutb quantizer

.ends isoclocksigma
