* ============================================================================
* soa_deep.sp            Three levels for the soa.py drawn-cell test
* ============================================================================
.subckt inner a vss
xq1 a b c vss npn13G2 Nx=1
xm1 a b c vss sg13_hv_nmos w=1u l=1u
.ends inner
.subckt mid a vss
xl a vss inner
xq2 a k c vss npn13G2 Nx=1
.ends mid
.subckt outer p vss
xm p vss mid
.ends outer
