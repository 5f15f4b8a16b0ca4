* ============================================================================
* recovery_stand.inc     Stand-in with known recovery
* ============================================================================

* out_k falls back_k ns after in_k's second rise, norm_k ns after its first
.param back0=0.7 back1=0.9 back2=0.8 back3=1.1 back4=1.3
.param norm0=0.6 norm1=0.6 norm2=0.6 norm3=0.6 norm4=0.6
* inverted, 0.5 ns glitch at 64 ns, in_k held low after the second pulse
.param inv0=0 inv1=0 inv2=0 inv3=0 inv4=0
.param chat0=0 chat1=0 chat2=0 chat3=0 chat4=0
.param held0=0 held1=0 held2=0 held3=0 held4=0

vddl   vddl  0 1.2

.subckt stand_pulse in thr o back=1 norm=0.6 inv=0 chat=0 held=0
vthr   thr  0   1.7
* in_k through thr_k at 12 and 62 ns, back at 16 and 66 ns
vin    in   0   pwl(0 1.8 11.5n 1.8 12.5n 1.6 15.5n 1.6 16.5n 1.8 61.5n 1.8 62.5n 1.6
+                   65.5n 1.6 66.5n {1.8 - 0.2*held})
vlvl   o    a   {1.2*inv}
* out_k rises 0.85 ns after each fall
vedge  a    b   pwl(0 0 12.8n 0 12.9n {1.2*(1-2*inv)} {16n+norm*1n-0.05n} {1.2*(1-2*inv)}
+                   {16n+norm*1n+0.05n} 0 62.8n 0 62.9n {1.2*(1-2*inv)}
+                   {66n+back*1n-0.05n} {1.2*(1-2*inv)} {66n+back*1n+0.05n} 0)
vglit  b    0   pwl(0 0 64n 0 64.1n {-1.2*chat} 64.5n {-1.2*chat} 64.6n 0)
.ends stand_pulse

x0     in0 thr0 o0 stand_pulse back={back0} norm={norm0} inv={inv0} chat={chat0} held={held0}
x1     in1 thr1 o1 stand_pulse back={back1} norm={norm1} inv={inv1} chat={chat1} held={held1}
x2     in2 thr2 o2 stand_pulse back={back2} norm={norm2} inv={inv2} chat={chat2} held={held2}
x3     in3 thr3 o3 stand_pulse back={back3} norm={norm3} inv={inv3} chat={chat3} held={held3}
x4     in4 thr4 o4 stand_pulse back={back4} norm={norm4} inv={inv4} chat={chat4} held={held4}
rl0    o0 0 1meg
rl1    o1 0 1meg
rl2    o2 0 1meg
rl3    o3 0 1meg
rl4    o4 0 1meg

.tran 0.05n 120n 0 0.05n

.control
run
set inner = in
.include ../recovery_measure.inc
.endc
