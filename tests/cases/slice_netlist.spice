* two-level slice for the netlist walk
.subckt pair inp inn outp outn vss
N1 outn inp tail vss nmos_slvt l=21n nfin={ 4 }
N2 outp inn tail vss nmos_slvt l=21n nfin={ 4 }
Ntail tail vss vss vss nmos_lvt l=21n nfin={ 8 }
Cwire0 tail vss {0.15f*cap_scale}
.ends pair

.subckt latch a b vdd vss
Npa a b vdd vdd pmos_lvt l=21n nfin={ 2 }
Npb b a vdd vdd pmos_lvt l=21n nfin={ 2 }
.ends latch

.subckt slice inp inn q qb vdd vss
xfront inp inn q qb vss pair
xhold q qb
+ vdd vss latch
R1 q vdd {1k*res_scale}
.ends slice
