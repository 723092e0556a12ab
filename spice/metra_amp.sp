* METRA amplifier chain: three active-feedback Cherry-Hooper stages

.subckt metra_amp inp inn outp outn nbias vdd vss
* Each stage is scaled to its load, so the three have about the same bandwidth and Q.
xch1 inp inn mid1p mid1n nbias vdd vss ch_stage scale=1
xch2 mid1p mid1n mid2p mid2n nbias vdd vss ch_stage scale=1.25
xch3 mid2p mid2n outp outn nbias vdd vss ch_stage scale=1.5
.ends metra_amp
