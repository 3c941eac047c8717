* Gain-boosted symmetrical OTA
.subckt ota inp inn outp outn trim0 trim1 trim2 vbn vbnc vbpc vcmfb vdda vss

* input pair and tail
XM1 da inp tail vss sg13_lv_nmos w=16u l=1u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.32u $ 8 uA at gm/ID 21.8, gm 180 uS, long L for matching
XM2 db inn tail vss sg13_lv_nmos w=16u l=1u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.32u $ 8 uA at gm/ID 21.8, gm 180 uS, long L for matching
XM0 tail vbn vss vss sg13_lv_nmos w=16u l=1u ng=16 as=2.61p ad=2.32p ps=23.22u pd=20.64u $ 16 unit fingers of the 1 uA bias unit

* diode mirrors M3 M4
XM3_1 da da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM3_2 da da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM3_3 da da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM3_4 da da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM3_5 da da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM3_6 da da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM3_7 da da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM3_8 da da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM3_9 da da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM3_10 da da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM3_11 da da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM3_12 da da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM3_13 da da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM3_14 da da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM3_15 da da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM3_16 da da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM3_17 da da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM3_18 da da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM3_19 da da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM3_20 da da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM4_1 db db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM4_2 db db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM4_3 db db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM4_4 db db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM4_5 db db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM4_6 db db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM4_7 db db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM4_8 db db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM4_9 db db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM4_10 db db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM4_11 db db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM4_12 db db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM4_13 db db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM4_14 db db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM4_15 db db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM4_16 db db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM4_17 db db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM4_18 db db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM4_19 db db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18
XM4_20 db db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ mirror finger, 0.29 uA at gm/ID 18

* output mirrors M5 M6, B = 1
XM5_1 xp da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M3
XM5_2 xp da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M3
XM5_3 xp da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M3
XM5_4 xp da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M3
XM5_5 xp da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M3
XM5_6 xp da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M3
XM5_7 xp da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M3
XM5_8 xp da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M3
XM5_9 xp da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M3
XM5_10 xp da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M3
XM5_11 xp da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M3
XM5_12 xp da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M3
XM5_13 xp da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M3
XM5_14 xp da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M3
XM5_15 xp da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M3
XM5_16 xp da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M3
XM5_17 xp da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M3
XM5_18 xp da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M3
XM5_19 xp da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M3
XM5_20 xp da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M3
XM6_1 xn db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M4
XM6_2 xn db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M4
XM6_3 xn db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M4
XM6_4 xn db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M4
XM6_5 xn db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M4
XM6_6 xn db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M4
XM6_7 xn db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M4
XM6_8 xn db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M4
XM6_9 xn db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M4
XM6_10 xn db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M4
XM6_11 xn db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M4
XM6_12 xn db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M4
XM6_13 xn db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M4
XM6_14 xn db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M4
XM6_15 xn db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M4
XM6_16 xn db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M4
XM6_17 xn db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M4
XM6_18 xn db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M4
XM6_19 xn db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M4
XM6_20 xn db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ output finger, same as M4

* cross-coupled base M23 M24, k = 0.40
XM23_1 da db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ boost finger, 8 of 20
XM23_2 da db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ boost finger, 8 of 20
XM23_3 da db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ boost finger, 8 of 20
XM23_4 da db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ boost finger, 8 of 20
XM23_5 da db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ boost finger, 8 of 20
XM23_6 da db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ boost finger, 8 of 20
XM23_7 da db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ boost finger, 8 of 20
XM23_8 da db vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ boost finger, 8 of 20
XM24_1 db da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ boost finger, 8 of 20
XM24_2 db da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ boost finger, 8 of 20
XM24_3 db da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ boost finger, 8 of 20
XM24_4 db da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ boost finger, 8 of 20
XM24_5 db da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ boost finger, 8 of 20
XM24_6 db da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ boost finger, 8 of 20
XM24_7 db da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ boost finger, 8 of 20
XM24_8 db da vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ boost finger, 8 of 20

* trim segments, 1 2 4 fingers each side
XM23S0_1 da ga0 vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ segment bit 0, dk 0.05 a finger
XM23S1_1 da ga1 vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ segment bit 1, dk 0.05 a finger
XM23S1_2 da ga1 vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ segment bit 1, dk 0.05 a finger
XM23S2_1 da ga2 vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ segment bit 2, dk 0.05 a finger
XM23S2_2 da ga2 vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ segment bit 2, dk 0.05 a finger
XM23S2_3 da ga2 vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ segment bit 2, dk 0.05 a finger
XM23S2_4 da ga2 vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ segment bit 2, dk 0.05 a finger
XM24S0_1 db gb0 vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ segment bit 0, dk 0.05 a finger
XM24S1_1 db gb1 vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ segment bit 1, dk 0.05 a finger
XM24S1_2 db gb1 vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ segment bit 1, dk 0.05 a finger
XM24S2_1 db gb2 vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ segment bit 2, dk 0.05 a finger
XM24S2_2 db gb2 vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ segment bit 2, dk 0.05 a finger
XM24S2_3 db gb2 vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ segment bit 2, dk 0.05 a finger
XM24S2_4 db gb2 vdda vdda sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ segment bit 2, dk 0.05 a finger

* segment gate switches
XTN0A db trim0 ga0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum TG, drives gate capacitance only
XTP0A db trim0b ga0 vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum TG
XPU0A ga0 trim0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ holds an idle segment off
XTN0B da trim0 gb0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum TG
XTP0B da trim0b gb0 vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum TG
XPU0B gb0 trim0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ holds an idle segment off
XTN1A db trim1 ga1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum TG
XTP1A db trim1b ga1 vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum TG
XPU1A ga1 trim1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ holds an idle segment off
XTN1B da trim1 gb1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum TG
XTP1B da trim1b gb1 vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum TG
XPU1B gb1 trim1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ holds an idle segment off
XTN2A db trim2 ga2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum TG
XTP2A db trim2b ga2 vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum TG
XPU2A ga2 trim2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ holds an idle segment off
XTN2B da trim2 gb2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum TG
XTP2B da trim2b gb2 vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum TG
XPU2B gb2 trim2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ holds an idle segment off

* trim complements
XIN0 trim0b trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ static logic, minimum size
XIP0 trim0b trim0 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ static logic, minimum size
XIN1 trim1b trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ static logic, minimum size
XIP1 trim1b trim1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ static logic, minimum size
XIN2 trim2b trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ static logic, minimum size
XIP2 trim2b trim2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ static logic, minimum size

* output cascodes
XM5C outp vbpc xp vdda sg13_lv_pmos w=8u l=0.5u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u $ 5 uA at 0.6 uA/um, weak inversion, gm/gds 100
XM6C outn vbpc xn vdda sg13_lv_pmos w=8u l=0.5u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u $ 5 uA at 0.6 uA/um, weak inversion, gm/gds 100
XM7C outp vbnc yp vss sg13_lv_nmos w=8u l=2u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u $ 5 uA at 0.6 uA/um, gm/gds 32, lv NMOS has little intrinsic gain
XM8C outn vbnc yn vss sg13_lv_nmos w=8u l=2u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u $ 5 uA at 0.6 uA/um, gm/gds 32, lv NMOS has little intrinsic gain

* output sinks, fixed and steered
XM7 yp vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ one bias unit, 1 uA of the 5 uA branch fixed
XM8 yn vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ one bias unit, 1 uA of the 5 uA branch fixed
XM7S yp vcmfb vss vss sg13_lv_nmos w=4u l=2u ng=4 as=0.87p ad=0.58p ps=7.74u pd=5.16u $ about 4 uA steered by the CMFB, L = 2 um for output resistance
XM8S yn vcmfb vss vss sg13_lv_nmos w=4u l=2u ng=4 as=0.87p ad=0.58p ps=7.74u pd=5.16u $ about 4 uA steered by the CMFB, L = 2 um for output resistance
.ends ota
