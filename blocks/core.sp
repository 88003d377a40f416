* filtemp Kuijk core

.subckt filtemp_core vref_core ptat_core tail da db vss

* Error-amplifier input pair: node b is the non-inverting input
* 1000 um^2 each for offset; 4 uA at 0.016 uA/um is gm/ID 18 at 27 C (gm/ID table, L=4u)
xmpa da a tail tail sg13_hv_pmos w=250u l=4u ng=10
xmpb db b tail tail sg13_hv_pmos w=250u l=4u ng=10

* begin of typed-out array
* Typed out by blocks/core_array.py --per-unit 16; do not edit by hand.
* selft=0: a Q1 device carries at most 0.5 uA at about 0.7 V, under 0.4 uW, and heats
* by well under 0.01 K; the self-heating network also stalls at zero current
* Q1: one unit of 16 npn13G2, diode-connected
xq1_00 a a vss vss npn13G2 Nx=1 selft=0
xq1_01 a a vss vss npn13G2 Nx=1 selft=0
xq1_02 a a vss vss npn13G2 Nx=1 selft=0
xq1_03 a a vss vss npn13G2 Nx=1 selft=0
xq1_04 a a vss vss npn13G2 Nx=1 selft=0
xq1_05 a a vss vss npn13G2 Nx=1 selft=0
xq1_06 a a vss vss npn13G2 Nx=1 selft=0
xq1_07 a a vss vss npn13G2 Nx=1 selft=0
xq1_08 a a vss vss npn13G2 Nx=1 selft=0
xq1_09 a a vss vss npn13G2 Nx=1 selft=0
xq1_10 a a vss vss npn13G2 Nx=1 selft=0
xq1_11 a a vss vss npn13G2 Nx=1 selft=0
xq1_12 a a vss vss npn13G2 Nx=1 selft=0
xq1_13 a a vss vss npn13G2 Nx=1 selft=0
xq1_14 a a vss vss npn13G2 Nx=1 selft=0
xq1_15 a a vss vss npn13G2 Nx=1 selft=0
* Q2: eight units of 16 npn13G2, diode-connected
xq2_0_00 c c vss vss npn13G2 Nx=1 selft=0
xq2_0_01 c c vss vss npn13G2 Nx=1 selft=0
xq2_0_02 c c vss vss npn13G2 Nx=1 selft=0
xq2_0_03 c c vss vss npn13G2 Nx=1 selft=0
xq2_0_04 c c vss vss npn13G2 Nx=1 selft=0
xq2_0_05 c c vss vss npn13G2 Nx=1 selft=0
xq2_0_06 c c vss vss npn13G2 Nx=1 selft=0
xq2_0_07 c c vss vss npn13G2 Nx=1 selft=0
xq2_0_08 c c vss vss npn13G2 Nx=1 selft=0
xq2_0_09 c c vss vss npn13G2 Nx=1 selft=0
xq2_0_10 c c vss vss npn13G2 Nx=1 selft=0
xq2_0_11 c c vss vss npn13G2 Nx=1 selft=0
xq2_0_12 c c vss vss npn13G2 Nx=1 selft=0
xq2_0_13 c c vss vss npn13G2 Nx=1 selft=0
xq2_0_14 c c vss vss npn13G2 Nx=1 selft=0
xq2_0_15 c c vss vss npn13G2 Nx=1 selft=0
xq2_1_00 c c vss vss npn13G2 Nx=1 selft=0
xq2_1_01 c c vss vss npn13G2 Nx=1 selft=0
xq2_1_02 c c vss vss npn13G2 Nx=1 selft=0
xq2_1_03 c c vss vss npn13G2 Nx=1 selft=0
xq2_1_04 c c vss vss npn13G2 Nx=1 selft=0
xq2_1_05 c c vss vss npn13G2 Nx=1 selft=0
xq2_1_06 c c vss vss npn13G2 Nx=1 selft=0
xq2_1_07 c c vss vss npn13G2 Nx=1 selft=0
xq2_1_08 c c vss vss npn13G2 Nx=1 selft=0
xq2_1_09 c c vss vss npn13G2 Nx=1 selft=0
xq2_1_10 c c vss vss npn13G2 Nx=1 selft=0
xq2_1_11 c c vss vss npn13G2 Nx=1 selft=0
xq2_1_12 c c vss vss npn13G2 Nx=1 selft=0
xq2_1_13 c c vss vss npn13G2 Nx=1 selft=0
xq2_1_14 c c vss vss npn13G2 Nx=1 selft=0
xq2_1_15 c c vss vss npn13G2 Nx=1 selft=0
xq2_2_00 c c vss vss npn13G2 Nx=1 selft=0
xq2_2_01 c c vss vss npn13G2 Nx=1 selft=0
xq2_2_02 c c vss vss npn13G2 Nx=1 selft=0
xq2_2_03 c c vss vss npn13G2 Nx=1 selft=0
xq2_2_04 c c vss vss npn13G2 Nx=1 selft=0
xq2_2_05 c c vss vss npn13G2 Nx=1 selft=0
xq2_2_06 c c vss vss npn13G2 Nx=1 selft=0
xq2_2_07 c c vss vss npn13G2 Nx=1 selft=0
xq2_2_08 c c vss vss npn13G2 Nx=1 selft=0
xq2_2_09 c c vss vss npn13G2 Nx=1 selft=0
xq2_2_10 c c vss vss npn13G2 Nx=1 selft=0
xq2_2_11 c c vss vss npn13G2 Nx=1 selft=0
xq2_2_12 c c vss vss npn13G2 Nx=1 selft=0
xq2_2_13 c c vss vss npn13G2 Nx=1 selft=0
xq2_2_14 c c vss vss npn13G2 Nx=1 selft=0
xq2_2_15 c c vss vss npn13G2 Nx=1 selft=0
xq2_3_00 c c vss vss npn13G2 Nx=1 selft=0
xq2_3_01 c c vss vss npn13G2 Nx=1 selft=0
xq2_3_02 c c vss vss npn13G2 Nx=1 selft=0
xq2_3_03 c c vss vss npn13G2 Nx=1 selft=0
xq2_3_04 c c vss vss npn13G2 Nx=1 selft=0
xq2_3_05 c c vss vss npn13G2 Nx=1 selft=0
xq2_3_06 c c vss vss npn13G2 Nx=1 selft=0
xq2_3_07 c c vss vss npn13G2 Nx=1 selft=0
xq2_3_08 c c vss vss npn13G2 Nx=1 selft=0
xq2_3_09 c c vss vss npn13G2 Nx=1 selft=0
xq2_3_10 c c vss vss npn13G2 Nx=1 selft=0
xq2_3_11 c c vss vss npn13G2 Nx=1 selft=0
xq2_3_12 c c vss vss npn13G2 Nx=1 selft=0
xq2_3_13 c c vss vss npn13G2 Nx=1 selft=0
xq2_3_14 c c vss vss npn13G2 Nx=1 selft=0
xq2_3_15 c c vss vss npn13G2 Nx=1 selft=0
xq2_4_00 c c vss vss npn13G2 Nx=1 selft=0
xq2_4_01 c c vss vss npn13G2 Nx=1 selft=0
xq2_4_02 c c vss vss npn13G2 Nx=1 selft=0
xq2_4_03 c c vss vss npn13G2 Nx=1 selft=0
xq2_4_04 c c vss vss npn13G2 Nx=1 selft=0
xq2_4_05 c c vss vss npn13G2 Nx=1 selft=0
xq2_4_06 c c vss vss npn13G2 Nx=1 selft=0
xq2_4_07 c c vss vss npn13G2 Nx=1 selft=0
xq2_4_08 c c vss vss npn13G2 Nx=1 selft=0
xq2_4_09 c c vss vss npn13G2 Nx=1 selft=0
xq2_4_10 c c vss vss npn13G2 Nx=1 selft=0
xq2_4_11 c c vss vss npn13G2 Nx=1 selft=0
xq2_4_12 c c vss vss npn13G2 Nx=1 selft=0
xq2_4_13 c c vss vss npn13G2 Nx=1 selft=0
xq2_4_14 c c vss vss npn13G2 Nx=1 selft=0
xq2_4_15 c c vss vss npn13G2 Nx=1 selft=0
xq2_5_00 c c vss vss npn13G2 Nx=1 selft=0
xq2_5_01 c c vss vss npn13G2 Nx=1 selft=0
xq2_5_02 c c vss vss npn13G2 Nx=1 selft=0
xq2_5_03 c c vss vss npn13G2 Nx=1 selft=0
xq2_5_04 c c vss vss npn13G2 Nx=1 selft=0
xq2_5_05 c c vss vss npn13G2 Nx=1 selft=0
xq2_5_06 c c vss vss npn13G2 Nx=1 selft=0
xq2_5_07 c c vss vss npn13G2 Nx=1 selft=0
xq2_5_08 c c vss vss npn13G2 Nx=1 selft=0
xq2_5_09 c c vss vss npn13G2 Nx=1 selft=0
xq2_5_10 c c vss vss npn13G2 Nx=1 selft=0
xq2_5_11 c c vss vss npn13G2 Nx=1 selft=0
xq2_5_12 c c vss vss npn13G2 Nx=1 selft=0
xq2_5_13 c c vss vss npn13G2 Nx=1 selft=0
xq2_5_14 c c vss vss npn13G2 Nx=1 selft=0
xq2_5_15 c c vss vss npn13G2 Nx=1 selft=0
xq2_6_00 c c vss vss npn13G2 Nx=1 selft=0
xq2_6_01 c c vss vss npn13G2 Nx=1 selft=0
xq2_6_02 c c vss vss npn13G2 Nx=1 selft=0
xq2_6_03 c c vss vss npn13G2 Nx=1 selft=0
xq2_6_04 c c vss vss npn13G2 Nx=1 selft=0
xq2_6_05 c c vss vss npn13G2 Nx=1 selft=0
xq2_6_06 c c vss vss npn13G2 Nx=1 selft=0
xq2_6_07 c c vss vss npn13G2 Nx=1 selft=0
xq2_6_08 c c vss vss npn13G2 Nx=1 selft=0
xq2_6_09 c c vss vss npn13G2 Nx=1 selft=0
xq2_6_10 c c vss vss npn13G2 Nx=1 selft=0
xq2_6_11 c c vss vss npn13G2 Nx=1 selft=0
xq2_6_12 c c vss vss npn13G2 Nx=1 selft=0
xq2_6_13 c c vss vss npn13G2 Nx=1 selft=0
xq2_6_14 c c vss vss npn13G2 Nx=1 selft=0
xq2_6_15 c c vss vss npn13G2 Nx=1 selft=0
xq2_7_00 c c vss vss npn13G2 Nx=1 selft=0
xq2_7_01 c c vss vss npn13G2 Nx=1 selft=0
xq2_7_02 c c vss vss npn13G2 Nx=1 selft=0
xq2_7_03 c c vss vss npn13G2 Nx=1 selft=0
xq2_7_04 c c vss vss npn13G2 Nx=1 selft=0
xq2_7_05 c c vss vss npn13G2 Nx=1 selft=0
xq2_7_06 c c vss vss npn13G2 Nx=1 selft=0
xq2_7_07 c c vss vss npn13G2 Nx=1 selft=0
xq2_7_08 c c vss vss npn13G2 Nx=1 selft=0
xq2_7_09 c c vss vss npn13G2 Nx=1 selft=0
xq2_7_10 c c vss vss npn13G2 Nx=1 selft=0
xq2_7_11 c c vss vss npn13G2 Nx=1 selft=0
xq2_7_12 c c vss vss npn13G2 Nx=1 selft=0
xq2_7_13 c c vss vss npn13G2 Nx=1 selft=0
xq2_7_14 c c vss vss npn13G2 Nx=1 selft=0
xq2_7_15 c c vss vss npn13G2 Nx=1 selft=0
* R1A: 59 units in series
xr1a_000 vref_core r1a_1 vss rppd w=2u l=10u
xr1a_001 r1a_1 r1a_2 vss rppd w=2u l=10u
xr1a_002 r1a_2 r1a_3 vss rppd w=2u l=10u
xr1a_003 r1a_3 r1a_4 vss rppd w=2u l=10u
xr1a_004 r1a_4 r1a_5 vss rppd w=2u l=10u
xr1a_005 r1a_5 r1a_6 vss rppd w=2u l=10u
xr1a_006 r1a_6 r1a_7 vss rppd w=2u l=10u
xr1a_007 r1a_7 r1a_8 vss rppd w=2u l=10u
xr1a_008 r1a_8 r1a_9 vss rppd w=2u l=10u
xr1a_009 r1a_9 r1a_10 vss rppd w=2u l=10u
xr1a_010 r1a_10 r1a_11 vss rppd w=2u l=10u
xr1a_011 r1a_11 r1a_12 vss rppd w=2u l=10u
xr1a_012 r1a_12 r1a_13 vss rppd w=2u l=10u
xr1a_013 r1a_13 r1a_14 vss rppd w=2u l=10u
xr1a_014 r1a_14 r1a_15 vss rppd w=2u l=10u
xr1a_015 r1a_15 r1a_16 vss rppd w=2u l=10u
xr1a_016 r1a_16 r1a_17 vss rppd w=2u l=10u
xr1a_017 r1a_17 r1a_18 vss rppd w=2u l=10u
xr1a_018 r1a_18 r1a_19 vss rppd w=2u l=10u
xr1a_019 r1a_19 r1a_20 vss rppd w=2u l=10u
xr1a_020 r1a_20 r1a_21 vss rppd w=2u l=10u
xr1a_021 r1a_21 r1a_22 vss rppd w=2u l=10u
xr1a_022 r1a_22 r1a_23 vss rppd w=2u l=10u
xr1a_023 r1a_23 r1a_24 vss rppd w=2u l=10u
xr1a_024 r1a_24 r1a_25 vss rppd w=2u l=10u
xr1a_025 r1a_25 r1a_26 vss rppd w=2u l=10u
xr1a_026 r1a_26 r1a_27 vss rppd w=2u l=10u
xr1a_027 r1a_27 r1a_28 vss rppd w=2u l=10u
xr1a_028 r1a_28 r1a_29 vss rppd w=2u l=10u
xr1a_029 r1a_29 r1a_30 vss rppd w=2u l=10u
xr1a_030 r1a_30 r1a_31 vss rppd w=2u l=10u
xr1a_031 r1a_31 r1a_32 vss rppd w=2u l=10u
xr1a_032 r1a_32 r1a_33 vss rppd w=2u l=10u
xr1a_033 r1a_33 r1a_34 vss rppd w=2u l=10u
xr1a_034 r1a_34 r1a_35 vss rppd w=2u l=10u
xr1a_035 r1a_35 r1a_36 vss rppd w=2u l=10u
xr1a_036 r1a_36 r1a_37 vss rppd w=2u l=10u
xr1a_037 r1a_37 r1a_38 vss rppd w=2u l=10u
xr1a_038 r1a_38 r1a_39 vss rppd w=2u l=10u
xr1a_039 r1a_39 r1a_40 vss rppd w=2u l=10u
xr1a_040 r1a_40 r1a_41 vss rppd w=2u l=10u
xr1a_041 r1a_41 r1a_42 vss rppd w=2u l=10u
xr1a_042 r1a_42 r1a_43 vss rppd w=2u l=10u
xr1a_043 r1a_43 r1a_44 vss rppd w=2u l=10u
xr1a_044 r1a_44 r1a_45 vss rppd w=2u l=10u
xr1a_045 r1a_45 r1a_46 vss rppd w=2u l=10u
xr1a_046 r1a_46 r1a_47 vss rppd w=2u l=10u
xr1a_047 r1a_47 r1a_48 vss rppd w=2u l=10u
xr1a_048 r1a_48 r1a_49 vss rppd w=2u l=10u
xr1a_049 r1a_49 r1a_50 vss rppd w=2u l=10u
xr1a_050 r1a_50 r1a_51 vss rppd w=2u l=10u
xr1a_051 r1a_51 r1a_52 vss rppd w=2u l=10u
xr1a_052 r1a_52 r1a_53 vss rppd w=2u l=10u
xr1a_053 r1a_53 r1a_54 vss rppd w=2u l=10u
xr1a_054 r1a_54 r1a_55 vss rppd w=2u l=10u
xr1a_055 r1a_55 r1a_56 vss rppd w=2u l=10u
xr1a_056 r1a_56 r1a_57 vss rppd w=2u l=10u
xr1a_057 r1a_57 r1a_58 vss rppd w=2u l=10u
xr1a_058 r1a_58 a vss rppd w=2u l=10u
* R1B: 59 units in series
xr1b_000 vref_core r1b_1 vss rppd w=2u l=10u
xr1b_001 r1b_1 r1b_2 vss rppd w=2u l=10u
xr1b_002 r1b_2 r1b_3 vss rppd w=2u l=10u
xr1b_003 r1b_3 r1b_4 vss rppd w=2u l=10u
xr1b_004 r1b_4 r1b_5 vss rppd w=2u l=10u
xr1b_005 r1b_5 r1b_6 vss rppd w=2u l=10u
xr1b_006 r1b_6 r1b_7 vss rppd w=2u l=10u
xr1b_007 r1b_7 r1b_8 vss rppd w=2u l=10u
xr1b_008 r1b_8 r1b_9 vss rppd w=2u l=10u
xr1b_009 r1b_9 r1b_10 vss rppd w=2u l=10u
xr1b_010 r1b_10 r1b_11 vss rppd w=2u l=10u
xr1b_011 r1b_11 r1b_12 vss rppd w=2u l=10u
xr1b_012 r1b_12 r1b_13 vss rppd w=2u l=10u
xr1b_013 r1b_13 r1b_14 vss rppd w=2u l=10u
xr1b_014 r1b_14 r1b_15 vss rppd w=2u l=10u
xr1b_015 r1b_15 r1b_16 vss rppd w=2u l=10u
xr1b_016 r1b_16 r1b_17 vss rppd w=2u l=10u
xr1b_017 r1b_17 r1b_18 vss rppd w=2u l=10u
xr1b_018 r1b_18 r1b_19 vss rppd w=2u l=10u
xr1b_019 r1b_19 r1b_20 vss rppd w=2u l=10u
xr1b_020 r1b_20 r1b_21 vss rppd w=2u l=10u
xr1b_021 r1b_21 r1b_22 vss rppd w=2u l=10u
xr1b_022 r1b_22 r1b_23 vss rppd w=2u l=10u
xr1b_023 r1b_23 r1b_24 vss rppd w=2u l=10u
xr1b_024 r1b_24 r1b_25 vss rppd w=2u l=10u
xr1b_025 r1b_25 r1b_26 vss rppd w=2u l=10u
xr1b_026 r1b_26 r1b_27 vss rppd w=2u l=10u
xr1b_027 r1b_27 r1b_28 vss rppd w=2u l=10u
xr1b_028 r1b_28 r1b_29 vss rppd w=2u l=10u
xr1b_029 r1b_29 r1b_30 vss rppd w=2u l=10u
xr1b_030 r1b_30 r1b_31 vss rppd w=2u l=10u
xr1b_031 r1b_31 r1b_32 vss rppd w=2u l=10u
xr1b_032 r1b_32 r1b_33 vss rppd w=2u l=10u
xr1b_033 r1b_33 r1b_34 vss rppd w=2u l=10u
xr1b_034 r1b_34 r1b_35 vss rppd w=2u l=10u
xr1b_035 r1b_35 r1b_36 vss rppd w=2u l=10u
xr1b_036 r1b_36 r1b_37 vss rppd w=2u l=10u
xr1b_037 r1b_37 r1b_38 vss rppd w=2u l=10u
xr1b_038 r1b_38 r1b_39 vss rppd w=2u l=10u
xr1b_039 r1b_39 r1b_40 vss rppd w=2u l=10u
xr1b_040 r1b_40 r1b_41 vss rppd w=2u l=10u
xr1b_041 r1b_41 r1b_42 vss rppd w=2u l=10u
xr1b_042 r1b_42 r1b_43 vss rppd w=2u l=10u
xr1b_043 r1b_43 r1b_44 vss rppd w=2u l=10u
xr1b_044 r1b_44 r1b_45 vss rppd w=2u l=10u
xr1b_045 r1b_45 r1b_46 vss rppd w=2u l=10u
xr1b_046 r1b_46 r1b_47 vss rppd w=2u l=10u
xr1b_047 r1b_47 r1b_48 vss rppd w=2u l=10u
xr1b_048 r1b_48 r1b_49 vss rppd w=2u l=10u
xr1b_049 r1b_49 r1b_50 vss rppd w=2u l=10u
xr1b_050 r1b_50 r1b_51 vss rppd w=2u l=10u
xr1b_051 r1b_51 r1b_52 vss rppd w=2u l=10u
xr1b_052 r1b_52 r1b_53 vss rppd w=2u l=10u
xr1b_053 r1b_53 r1b_54 vss rppd w=2u l=10u
xr1b_054 r1b_54 r1b_55 vss rppd w=2u l=10u
xr1b_055 r1b_55 r1b_56 vss rppd w=2u l=10u
xr1b_056 r1b_56 r1b_57 vss rppd w=2u l=10u
xr1b_057 r1b_57 r1b_58 vss rppd w=2u l=10u
xr1b_058 r1b_58 b vss rppd w=2u l=10u
* R3: 8 units in series
xr3_000 b r3_1 vss rppd w=2u l=10u
xr3_001 r3_1 r3_2 vss rppd w=2u l=10u
xr3_002 r3_2 r3_3 vss rppd w=2u l=10u
xr3_003 r3_3 r3_4 vss rppd w=2u l=10u
xr3_004 r3_4 r3_5 vss rppd w=2u l=10u
xr3_005 r3_5 r3_6 vss rppd w=2u l=10u
xr3_006 r3_6 r3_7 vss rppd w=2u l=10u
xr3_007 r3_7 c vss rppd w=2u l=10u
* RL: 100 units in series
xrl_000 ptat_core rl_1 vss rppd w=2u l=10u
xrl_001 rl_1 rl_2 vss rppd w=2u l=10u
xrl_002 rl_2 rl_3 vss rppd w=2u l=10u
xrl_003 rl_3 rl_4 vss rppd w=2u l=10u
xrl_004 rl_4 rl_5 vss rppd w=2u l=10u
xrl_005 rl_5 rl_6 vss rppd w=2u l=10u
xrl_006 rl_6 rl_7 vss rppd w=2u l=10u
xrl_007 rl_7 rl_8 vss rppd w=2u l=10u
xrl_008 rl_8 rl_9 vss rppd w=2u l=10u
xrl_009 rl_9 rl_10 vss rppd w=2u l=10u
xrl_010 rl_10 rl_11 vss rppd w=2u l=10u
xrl_011 rl_11 rl_12 vss rppd w=2u l=10u
xrl_012 rl_12 rl_13 vss rppd w=2u l=10u
xrl_013 rl_13 rl_14 vss rppd w=2u l=10u
xrl_014 rl_14 rl_15 vss rppd w=2u l=10u
xrl_015 rl_15 rl_16 vss rppd w=2u l=10u
xrl_016 rl_16 rl_17 vss rppd w=2u l=10u
xrl_017 rl_17 rl_18 vss rppd w=2u l=10u
xrl_018 rl_18 rl_19 vss rppd w=2u l=10u
xrl_019 rl_19 rl_20 vss rppd w=2u l=10u
xrl_020 rl_20 rl_21 vss rppd w=2u l=10u
xrl_021 rl_21 rl_22 vss rppd w=2u l=10u
xrl_022 rl_22 rl_23 vss rppd w=2u l=10u
xrl_023 rl_23 rl_24 vss rppd w=2u l=10u
xrl_024 rl_24 rl_25 vss rppd w=2u l=10u
xrl_025 rl_25 rl_26 vss rppd w=2u l=10u
xrl_026 rl_26 rl_27 vss rppd w=2u l=10u
xrl_027 rl_27 rl_28 vss rppd w=2u l=10u
xrl_028 rl_28 rl_29 vss rppd w=2u l=10u
xrl_029 rl_29 rl_30 vss rppd w=2u l=10u
xrl_030 rl_30 rl_31 vss rppd w=2u l=10u
xrl_031 rl_31 rl_32 vss rppd w=2u l=10u
xrl_032 rl_32 rl_33 vss rppd w=2u l=10u
xrl_033 rl_33 rl_34 vss rppd w=2u l=10u
xrl_034 rl_34 rl_35 vss rppd w=2u l=10u
xrl_035 rl_35 rl_36 vss rppd w=2u l=10u
xrl_036 rl_36 rl_37 vss rppd w=2u l=10u
xrl_037 rl_37 rl_38 vss rppd w=2u l=10u
xrl_038 rl_38 rl_39 vss rppd w=2u l=10u
xrl_039 rl_39 rl_40 vss rppd w=2u l=10u
xrl_040 rl_40 rl_41 vss rppd w=2u l=10u
xrl_041 rl_41 rl_42 vss rppd w=2u l=10u
xrl_042 rl_42 rl_43 vss rppd w=2u l=10u
xrl_043 rl_43 rl_44 vss rppd w=2u l=10u
xrl_044 rl_44 rl_45 vss rppd w=2u l=10u
xrl_045 rl_45 rl_46 vss rppd w=2u l=10u
xrl_046 rl_46 rl_47 vss rppd w=2u l=10u
xrl_047 rl_47 rl_48 vss rppd w=2u l=10u
xrl_048 rl_48 rl_49 vss rppd w=2u l=10u
xrl_049 rl_49 rl_50 vss rppd w=2u l=10u
xrl_050 rl_50 rl_51 vss rppd w=2u l=10u
xrl_051 rl_51 rl_52 vss rppd w=2u l=10u
xrl_052 rl_52 rl_53 vss rppd w=2u l=10u
xrl_053 rl_53 rl_54 vss rppd w=2u l=10u
xrl_054 rl_54 rl_55 vss rppd w=2u l=10u
xrl_055 rl_55 rl_56 vss rppd w=2u l=10u
xrl_056 rl_56 rl_57 vss rppd w=2u l=10u
xrl_057 rl_57 rl_58 vss rppd w=2u l=10u
xrl_058 rl_58 rl_59 vss rppd w=2u l=10u
xrl_059 rl_59 rl_60 vss rppd w=2u l=10u
xrl_060 rl_60 rl_61 vss rppd w=2u l=10u
xrl_061 rl_61 rl_62 vss rppd w=2u l=10u
xrl_062 rl_62 rl_63 vss rppd w=2u l=10u
xrl_063 rl_63 rl_64 vss rppd w=2u l=10u
xrl_064 rl_64 rl_65 vss rppd w=2u l=10u
xrl_065 rl_65 rl_66 vss rppd w=2u l=10u
xrl_066 rl_66 rl_67 vss rppd w=2u l=10u
xrl_067 rl_67 rl_68 vss rppd w=2u l=10u
xrl_068 rl_68 rl_69 vss rppd w=2u l=10u
xrl_069 rl_69 rl_70 vss rppd w=2u l=10u
xrl_070 rl_70 rl_71 vss rppd w=2u l=10u
xrl_071 rl_71 rl_72 vss rppd w=2u l=10u
xrl_072 rl_72 rl_73 vss rppd w=2u l=10u
xrl_073 rl_73 rl_74 vss rppd w=2u l=10u
xrl_074 rl_74 rl_75 vss rppd w=2u l=10u
xrl_075 rl_75 rl_76 vss rppd w=2u l=10u
xrl_076 rl_76 rl_77 vss rppd w=2u l=10u
xrl_077 rl_77 rl_78 vss rppd w=2u l=10u
xrl_078 rl_78 rl_79 vss rppd w=2u l=10u
xrl_079 rl_79 rl_80 vss rppd w=2u l=10u
xrl_080 rl_80 rl_81 vss rppd w=2u l=10u
xrl_081 rl_81 rl_82 vss rppd w=2u l=10u
xrl_082 rl_82 rl_83 vss rppd w=2u l=10u
xrl_083 rl_83 rl_84 vss rppd w=2u l=10u
xrl_084 rl_84 rl_85 vss rppd w=2u l=10u
xrl_085 rl_85 rl_86 vss rppd w=2u l=10u
xrl_086 rl_86 rl_87 vss rppd w=2u l=10u
xrl_087 rl_87 rl_88 vss rppd w=2u l=10u
xrl_088 rl_88 rl_89 vss rppd w=2u l=10u
xrl_089 rl_89 rl_90 vss rppd w=2u l=10u
xrl_090 rl_90 rl_91 vss rppd w=2u l=10u
xrl_091 rl_91 rl_92 vss rppd w=2u l=10u
xrl_092 rl_92 rl_93 vss rppd w=2u l=10u
xrl_093 rl_93 rl_94 vss rppd w=2u l=10u
xrl_094 rl_94 rl_95 vss rppd w=2u l=10u
xrl_095 rl_95 rl_96 vss rppd w=2u l=10u
xrl_096 rl_96 rl_97 vss rppd w=2u l=10u
xrl_097 rl_97 rl_98 vss rppd w=2u l=10u
xrl_098 rl_98 rl_99 vss rppd w=2u l=10u
xrl_099 rl_99 vss vss rppd w=2u l=10u
* end of typed-out array
.ends filtemp_core
