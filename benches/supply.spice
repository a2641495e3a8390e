* ----------------------------------------------------------------------------
* supply.spice  supply, reference, trim pins and output load
* ----------------------------------------------------------------------------

* supply from the corner
vsupply vdd 0 {vdd}

* Noiseless 0.9 V reference through 1 kohm, whose noise counts. The flat
* waveform lets a testbench alter it.
vref ref_src 0 dc 0.9 pwl(0 0.9 1 0.9)
rref ref_src vref 1k

* trim code 0000
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0

* on-chip load capacitance
cload vout 0 100p
