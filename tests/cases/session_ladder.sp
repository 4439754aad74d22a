* session runner: 32-section RC ladder
* ----------------------------------------------------------------------------
* session_ladder.sp: many nodes, so every plot is large
* ----------------------------------------------------------------------------

* clock
vin n0 0 pulse(0 1 0 50p 50p 450p 1n)

* ladder
r1  n0  n1  100
c1  n1  0   20f
r2  n1  n2  100
c2  n2  0   20f
r3  n2  n3  100
c3  n3  0   20f
r4  n3  n4  100
c4  n4  0   20f
r5  n4  n5  100
c5  n5  0   20f
r6  n5  n6  100
c6  n6  0   20f
r7  n6  n7  100
c7  n7  0   20f
r8  n7  n8  100
c8  n8  0   20f
r9  n8  n9  100
c9  n9  0   20f
r10 n9  n10 100
c10 n10 0   20f
r11 n10 n11 100
c11 n11 0   20f
r12 n11 n12 100
c12 n12 0   20f
r13 n12 n13 100
c13 n13 0   20f
r14 n13 n14 100
c14 n14 0   20f
r15 n14 n15 100
c15 n15 0   20f
r16 n15 n16 100
c16 n16 0   20f
r17 n16 n17 100
c17 n17 0   20f
r18 n17 n18 100
c18 n18 0   20f
r19 n18 n19 100
c19 n19 0   20f
r20 n19 n20 100
c20 n20 0   20f
r21 n20 n21 100
c21 n21 0   20f
r22 n21 n22 100
c22 n22 0   20f
r23 n22 n23 100
c23 n23 0   20f
r24 n23 n24 100
c24 n24 0   20f
r25 n24 n25 100
c25 n25 0   20f
r26 n25 n26 100
c26 n26 0   20f
r27 n26 n27 100
c27 n27 0   20f
r28 n27 n28 100
c28 n28 0   20f
r29 n28 n29 100
c29 n29 0   20f
r30 n29 n30 100
c30 n30 0   20f
r31 n30 n31 100
c31 n31 0   20f
r32 n31 n32 100
c32 n32 0   20f

* load
cload n32 0 50f

.end
