* model_caps.spice  -  a small capacitor array and comparator for the model's tests
.subckt caps bsp bsn bfp bfn tp tn vss
X0 vss vss cap_cmim l=7u w=7u
X1 tp bsp cap_cmim l=7u w=7u
X2 bsp tp cap_cmim l=7u w=7u
X3 tp bfp cap_cmim l=7u w=7u
X4 tp bfp cap_cmim l=7u w=7u
X5 tn bsn cap_cmim l=7u w=7u
X6 tn bsn cap_cmim l=7u w=7u
X7 tn bfn cap_cmim l=7u w=7u
X8 bfn tn cap_cmim l=7u w=7u
Cw0 bsp tp 1.5f
Cw1 tn bfn 3e-15
Cw2 tp vss 2f
.ends caps
.subckt comparator inp inn thp thn latch q qb vdd vss
xtail tail latch vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xinp da inp tail vss sg13_lv_nmos w=4u l=0.2u ng=2
xthn da thn tail vss sg13_lv_nmos w=4u l=0.2u ng=2
xinn db inn tail vss sg13_lv_nmos w=2u l=0.2u ng=2
xthp db thp tail vss sg13_lv_nmos w=2u l=0.2u ng=2
xlna outa outb da vss sg13_lv_nmos w=1.5u l=0.13u ng=1
.ends comparator
