* ============================================================================
* trip_stand.inc         Stand-in with known trip levels
* ============================================================================

* out_k rises at dn_k ns, where the EMF is 1.605 V - 0.1 mV/ns x (t - 30 ns),
* and falls at up_k ns, where it is 1.595 V + 0.1 mV/ns x (t - 170 ns)
.param dn0=80 dn1=78 dn2=84 dn3=76 dn4=86
.param up0=226 up1=224 up2=221 up3=226 up4=223
* inverted, 1 ns glitch at 120 ns
.param inv0=0 inv1=0 inv2=0 inv3=0 inv4=0
.param chat0=0 chat1=0 chat2=0 chat3=0 chat4=0

vddl   vddl  0 1.2
vemf   emf   0 pwl(0 1.615 20n 1.615 30n 1.605 130n 1.595 140n 1.585 160n 1.585
+                  170n 1.595 270n 1.605 280n 1.615)
vthr   thr   0 1.6

.subckt stand_out o dn=80 up=220 inv=0 chat=0
vlvl   o  a   {1.2*inv}
* 0.1 ns edges, through vddl/2 0.05 ns after their start
vedge  a  b   pwl(0 0 {dn*1n} 0 {dn*1n+0.1n} {1.2*(1-2*inv)} {up*1n} {1.2*(1-2*inv)}
+                 {up*1n+0.1n} 0)
vglit  b  0   pwl(0 0 120n 0 120.1n {-1.2*chat} 121n {-1.2*chat} 121.1n 0)
.ends stand_out

x0     o0 stand_out dn={dn0} up={up0} inv={inv0} chat={chat0}
x1     o1 stand_out dn={dn1} up={up1} inv={inv1} chat={chat1}
x2     o2 stand_out dn={dn2} up={up2} inv={inv2} chat={chat2}
x3     o3 stand_out dn={dn3} up={up3} inv={inv3} chat={chat3}
x4     o4 stand_out dn={dn4} up={up4} inv={inv4} chat={chat4}
rl0    o0 0 1meg
rl1    o1 0 1meg
rl2    o2 0 1meg
rl3    o3 0 1meg
rl4    o4 0 1meg

.tran 0.1n 280n 0 0.1n

.control
run
.include ../trip_measure.inc
.endc
