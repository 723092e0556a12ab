* offset bench test cells: a slice of a pair and one device, and a cell with a parametric fin count
.subckt pair a b vss
N1 a a vss vss nmos_slvt l=21n nfin={ 2 } delvtrand={mm*vt_sigma_2fin*sqrt(2/ 2 )*agauss(0,1,1)}
N2 b a vss vss nmos_slvt l=21n nfin=8
.ends pair
.subckt slice a b c vss
xa a b vss pair
N3 c a vss vss nmos_slvt l=21n
+ nfin={ 6 }
.ends slice
.subckt scaled a vss
N1 a a vss vss nmos_lvt l=21n nfin={(32*scale)}
.ends scaled
.subckt top a b c vss
xs a b c vss slice
xt a vss scaled
.ends top
