* wiring: alpha5 has no capacitor
.subckt sc_array vin vcm v1 out sum1 sum2 vdd vss
X0 sum1 v1 cap_cmim w=10u l=10u
X1 alpha1_r alpha1_l cap_cmim w=10u l=10u
X2 sum1 n6 cap_cmim w=10u l=10u
X3 sum2 out cap_cmim w=10u l=10u
X4 sum2 out cap_cmim w=10u l=10u
X5 alpha23_r alpha23_l cap_cmim w=5u l=5u
X6 alpha4_r alpha4_l cap_cmim w=5u l=5u
X8 vss vss cap_cmim w=10u l=10u
C0 alpha5_l alpha23_r 0.5f
C1 alpha4_r alpha5_l 250a
C2 alpha4_l sum2 2f
C3 out alpha4_r 1f
C4 sum2 out 3f
C5 v1 sum1 1.6f
C6 n6 sum1 0.4f
C7 alpha1_l sum1 30a
C8 v1 sum2 20a
C9 alpha1_r alpha1_l 0.2f
C10 n6 vss 5f
.ends sc_array
