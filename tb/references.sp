* REFERENCES
* The references come from an off-chip buffer with about 10 ohm of output
* resistance, and 1 nF of decoupling sits at the pins.
vrefp_source vrefp_source 0 0.80
rrefp vrefp_source vrefp 10
crefp vrefp 0 1n
vrefn_source vrefn_source 0 0.30
rrefn vrefn_source vrefn 10
crefn vrefn 0 1n
