* TDC delay lines

.subckt tdc_line_late vdd vss ref div t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31

* Reference on the slow chain, thresholds from half a step up
Xc0 ref div r1 d1 t0 vdd vss tdc_cell_late_first
Xc1 r1 d1 r2 d2 t1 vdd vss tdc_cell_late
Xc2 r2 d2 r3 d3 t2 vdd vss tdc_cell_late
Xc3 r3 d3 r4 d4 t3 vdd vss tdc_cell_late
Xc4 r4 d4 r5 d5 t4 vdd vss tdc_cell_late
Xc5 r5 d5 r6 d6 t5 vdd vss tdc_cell_late
Xc6 r6 d6 r7 d7 t6 vdd vss tdc_cell_late
Xc7 r7 d7 r8 d8 t7 vdd vss tdc_cell_late
Xc8 r8 d8 r9 d9 t8 vdd vss tdc_cell_late
Xc9 r9 d9 r10 d10 t9 vdd vss tdc_cell_late
Xc10 r10 d10 r11 d11 t10 vdd vss tdc_cell_late
Xc11 r11 d11 r12 d12 t11 vdd vss tdc_cell_late
Xc12 r12 d12 r13 d13 t12 vdd vss tdc_cell_late
Xc13 r13 d13 r14 d14 t13 vdd vss tdc_cell_late
Xc14 r14 d14 r15 d15 t14 vdd vss tdc_cell_late
Xc15 r15 d15 r16 d16 t15 vdd vss tdc_cell_late
Xc16 r16 d16 r17 d17 t16 vdd vss tdc_cell_late
Xc17 r17 d17 r18 d18 t17 vdd vss tdc_cell_late
Xc18 r18 d18 r19 d19 t18 vdd vss tdc_cell_late
Xc19 r19 d19 r20 d20 t19 vdd vss tdc_cell_late
Xc20 r20 d20 r21 d21 t20 vdd vss tdc_cell_late
Xc21 r21 d21 r22 d22 t21 vdd vss tdc_cell_late
Xc22 r22 d22 r23 d23 t22 vdd vss tdc_cell_late
Xc23 r23 d23 r24 d24 t23 vdd vss tdc_cell_late
Xc24 r24 d24 r25 d25 t24 vdd vss tdc_cell_late
Xc25 r25 d25 r26 d26 t25 vdd vss tdc_cell_late
Xc26 r26 d26 r27 d27 t26 vdd vss tdc_cell_late
Xc27 r27 d27 r28 d28 t27 vdd vss tdc_cell_late
Xc28 r28 d28 r29 d29 t28 vdd vss tdc_cell_late
Xc29 r29 d29 r30 d30 t29 vdd vss tdc_cell_late
Xc30 r30 d30 r31 d31 t30 vdd vss tdc_cell_late
Xc31 r31 d31 r32 d32 t31 vdd vss tdc_cell_late

* Chain ends, each loaded by one more inverter
Xrend r32_end r32 vdd vss sg13g2_inv_1
Xdend d32_end d32 vdd vss sg13g2_inv_1
.ends tdc_line_late

.subckt tdc_line_early vdd vss ref div t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31

* Divider on the slow chain, thresholds from half a step down
Xc0 ref div r1 d1 t0 vdd vss tdc_cell_early_first
Xc1 r1 d1 r2 d2 t1 vdd vss tdc_cell_early
Xc2 r2 d2 r3 d3 t2 vdd vss tdc_cell_early
Xc3 r3 d3 r4 d4 t3 vdd vss tdc_cell_early
Xc4 r4 d4 r5 d5 t4 vdd vss tdc_cell_early
Xc5 r5 d5 r6 d6 t5 vdd vss tdc_cell_early
Xc6 r6 d6 r7 d7 t6 vdd vss tdc_cell_early
Xc7 r7 d7 r8 d8 t7 vdd vss tdc_cell_early
Xc8 r8 d8 r9 d9 t8 vdd vss tdc_cell_early
Xc9 r9 d9 r10 d10 t9 vdd vss tdc_cell_early
Xc10 r10 d10 r11 d11 t10 vdd vss tdc_cell_early
Xc11 r11 d11 r12 d12 t11 vdd vss tdc_cell_early
Xc12 r12 d12 r13 d13 t12 vdd vss tdc_cell_early
Xc13 r13 d13 r14 d14 t13 vdd vss tdc_cell_early
Xc14 r14 d14 r15 d15 t14 vdd vss tdc_cell_early
Xc15 r15 d15 r16 d16 t15 vdd vss tdc_cell_early
Xc16 r16 d16 r17 d17 t16 vdd vss tdc_cell_early
Xc17 r17 d17 r18 d18 t17 vdd vss tdc_cell_early
Xc18 r18 d18 r19 d19 t18 vdd vss tdc_cell_early
Xc19 r19 d19 r20 d20 t19 vdd vss tdc_cell_early
Xc20 r20 d20 r21 d21 t20 vdd vss tdc_cell_early
Xc21 r21 d21 r22 d22 t21 vdd vss tdc_cell_early
Xc22 r22 d22 r23 d23 t22 vdd vss tdc_cell_early
Xc23 r23 d23 r24 d24 t23 vdd vss tdc_cell_early
Xc24 r24 d24 r25 d25 t24 vdd vss tdc_cell_early
Xc25 r25 d25 r26 d26 t25 vdd vss tdc_cell_early
Xc26 r26 d26 r27 d27 t26 vdd vss tdc_cell_early
Xc27 r27 d27 r28 d28 t27 vdd vss tdc_cell_early
Xc28 r28 d28 r29 d29 t28 vdd vss tdc_cell_early
Xc29 r29 d29 r30 d30 t29 vdd vss tdc_cell_early
Xc30 r30 d30 r31 d31 t30 vdd vss tdc_cell_early
Xc31 r31 d31 r32 d32 t31 vdd vss tdc_cell_early

* Chain ends, each loaded by one more inverter
Xrend r32_end r32 vdd vss sg13g2_inv_1
Xdend d32_end d32 vdd vss sg13g2_inv_1
.ends tdc_line_early
