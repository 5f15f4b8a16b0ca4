* ============================================================================
* soa_small.sp           Small hierarchy for the soa.py tests
* ============================================================================
.subckt leaf a b c vss
xq1 a b c vss npn13G2 Nx=1
xm1 a b c vss sg13_hv_nmos w=1u l=1u
.ends leaf
.subckt top p q vss
xl1 p q n1 vss leaf
xl2 n1 q 0 vss leaf
rdummy p q 1k
.ends top
