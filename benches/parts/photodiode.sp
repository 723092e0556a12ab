* Each bench adds the photocurrent (1 A/W) as Ipd node vss PWL(...), which draws it out of node.
.subckt photodiode node vss
Cdiode node vss 150f
Cpad node vss 100f
.ends photodiode
