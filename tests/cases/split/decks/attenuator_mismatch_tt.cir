attenuator MA1 and MA2 at tt, 200 copies
.lib cornerMOSlv.lib mos_tt_mismatch
.option seed=7
.temp 27
.option tnom=27 gmin=1e-15

vdd vdd 0 1.2
vss vss 0 0
vin in 0 0.7

XMA1_1 vdd in out_1 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_1 out_1 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_2 vdd in out_2 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_2 out_2 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_3 vdd in out_3 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_3 out_3 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_4 vdd in out_4 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_4 out_4 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_5 vdd in out_5 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_5 out_5 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_6 vdd in out_6 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_6 out_6 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_7 vdd in out_7 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_7 out_7 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_8 vdd in out_8 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_8 out_8 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_9 vdd in out_9 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_9 out_9 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_10 vdd in out_10 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_10 out_10 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_11 vdd in out_11 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_11 out_11 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_12 vdd in out_12 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_12 out_12 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_13 vdd in out_13 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_13 out_13 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_14 vdd in out_14 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_14 out_14 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_15 vdd in out_15 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_15 out_15 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_16 vdd in out_16 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_16 out_16 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_17 vdd in out_17 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_17 out_17 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_18 vdd in out_18 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_18 out_18 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_19 vdd in out_19 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_19 out_19 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_20 vdd in out_20 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_20 out_20 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_21 vdd in out_21 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_21 out_21 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_22 vdd in out_22 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_22 out_22 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_23 vdd in out_23 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_23 out_23 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_24 vdd in out_24 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_24 out_24 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_25 vdd in out_25 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_25 out_25 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_26 vdd in out_26 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_26 out_26 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_27 vdd in out_27 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_27 out_27 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_28 vdd in out_28 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_28 out_28 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_29 vdd in out_29 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_29 out_29 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_30 vdd in out_30 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_30 out_30 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_31 vdd in out_31 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_31 out_31 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_32 vdd in out_32 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_32 out_32 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_33 vdd in out_33 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_33 out_33 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_34 vdd in out_34 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_34 out_34 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_35 vdd in out_35 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_35 out_35 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_36 vdd in out_36 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_36 out_36 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_37 vdd in out_37 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_37 out_37 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_38 vdd in out_38 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_38 out_38 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_39 vdd in out_39 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_39 out_39 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_40 vdd in out_40 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_40 out_40 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_41 vdd in out_41 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_41 out_41 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_42 vdd in out_42 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_42 out_42 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_43 vdd in out_43 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_43 out_43 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_44 vdd in out_44 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_44 out_44 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_45 vdd in out_45 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_45 out_45 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_46 vdd in out_46 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_46 out_46 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_47 vdd in out_47 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_47 out_47 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_48 vdd in out_48 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_48 out_48 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_49 vdd in out_49 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_49 out_49 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_50 vdd in out_50 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_50 out_50 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_51 vdd in out_51 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_51 out_51 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_52 vdd in out_52 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_52 out_52 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_53 vdd in out_53 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_53 out_53 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_54 vdd in out_54 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_54 out_54 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_55 vdd in out_55 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_55 out_55 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_56 vdd in out_56 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_56 out_56 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_57 vdd in out_57 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_57 out_57 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_58 vdd in out_58 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_58 out_58 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_59 vdd in out_59 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_59 out_59 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_60 vdd in out_60 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_60 out_60 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_61 vdd in out_61 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_61 out_61 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_62 vdd in out_62 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_62 out_62 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_63 vdd in out_63 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_63 out_63 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_64 vdd in out_64 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_64 out_64 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_65 vdd in out_65 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_65 out_65 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_66 vdd in out_66 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_66 out_66 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_67 vdd in out_67 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_67 out_67 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_68 vdd in out_68 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_68 out_68 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_69 vdd in out_69 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_69 out_69 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_70 vdd in out_70 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_70 out_70 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_71 vdd in out_71 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_71 out_71 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_72 vdd in out_72 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_72 out_72 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_73 vdd in out_73 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_73 out_73 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_74 vdd in out_74 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_74 out_74 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_75 vdd in out_75 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_75 out_75 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_76 vdd in out_76 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_76 out_76 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_77 vdd in out_77 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_77 out_77 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_78 vdd in out_78 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_78 out_78 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_79 vdd in out_79 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_79 out_79 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_80 vdd in out_80 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_80 out_80 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_81 vdd in out_81 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_81 out_81 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_82 vdd in out_82 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_82 out_82 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_83 vdd in out_83 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_83 out_83 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_84 vdd in out_84 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_84 out_84 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_85 vdd in out_85 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_85 out_85 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_86 vdd in out_86 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_86 out_86 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_87 vdd in out_87 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_87 out_87 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_88 vdd in out_88 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_88 out_88 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_89 vdd in out_89 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_89 out_89 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_90 vdd in out_90 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_90 out_90 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_91 vdd in out_91 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_91 out_91 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_92 vdd in out_92 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_92 out_92 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_93 vdd in out_93 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_93 out_93 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_94 vdd in out_94 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_94 out_94 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_95 vdd in out_95 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_95 out_95 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_96 vdd in out_96 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_96 out_96 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_97 vdd in out_97 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_97 out_97 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_98 vdd in out_98 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_98 out_98 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_99 vdd in out_99 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_99 out_99 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_100 vdd in out_100 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_100 out_100 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_101 vdd in out_101 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_101 out_101 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_102 vdd in out_102 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_102 out_102 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_103 vdd in out_103 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_103 out_103 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_104 vdd in out_104 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_104 out_104 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_105 vdd in out_105 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_105 out_105 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_106 vdd in out_106 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_106 out_106 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_107 vdd in out_107 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_107 out_107 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_108 vdd in out_108 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_108 out_108 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_109 vdd in out_109 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_109 out_109 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_110 vdd in out_110 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_110 out_110 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_111 vdd in out_111 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_111 out_111 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_112 vdd in out_112 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_112 out_112 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_113 vdd in out_113 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_113 out_113 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_114 vdd in out_114 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_114 out_114 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_115 vdd in out_115 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_115 out_115 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_116 vdd in out_116 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_116 out_116 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_117 vdd in out_117 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_117 out_117 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_118 vdd in out_118 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_118 out_118 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_119 vdd in out_119 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_119 out_119 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_120 vdd in out_120 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_120 out_120 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_121 vdd in out_121 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_121 out_121 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_122 vdd in out_122 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_122 out_122 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_123 vdd in out_123 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_123 out_123 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_124 vdd in out_124 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_124 out_124 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_125 vdd in out_125 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_125 out_125 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_126 vdd in out_126 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_126 out_126 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_127 vdd in out_127 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_127 out_127 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_128 vdd in out_128 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_128 out_128 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_129 vdd in out_129 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_129 out_129 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_130 vdd in out_130 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_130 out_130 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_131 vdd in out_131 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_131 out_131 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_132 vdd in out_132 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_132 out_132 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_133 vdd in out_133 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_133 out_133 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_134 vdd in out_134 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_134 out_134 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_135 vdd in out_135 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_135 out_135 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_136 vdd in out_136 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_136 out_136 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_137 vdd in out_137 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_137 out_137 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_138 vdd in out_138 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_138 out_138 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_139 vdd in out_139 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_139 out_139 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_140 vdd in out_140 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_140 out_140 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_141 vdd in out_141 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_141 out_141 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_142 vdd in out_142 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_142 out_142 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_143 vdd in out_143 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_143 out_143 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_144 vdd in out_144 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_144 out_144 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_145 vdd in out_145 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_145 out_145 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_146 vdd in out_146 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_146 out_146 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_147 vdd in out_147 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_147 out_147 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_148 vdd in out_148 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_148 out_148 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_149 vdd in out_149 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_149 out_149 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_150 vdd in out_150 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_150 out_150 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_151 vdd in out_151 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_151 out_151 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_152 vdd in out_152 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_152 out_152 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_153 vdd in out_153 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_153 out_153 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_154 vdd in out_154 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_154 out_154 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_155 vdd in out_155 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_155 out_155 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_156 vdd in out_156 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_156 out_156 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_157 vdd in out_157 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_157 out_157 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_158 vdd in out_158 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_158 out_158 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_159 vdd in out_159 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_159 out_159 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_160 vdd in out_160 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_160 out_160 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_161 vdd in out_161 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_161 out_161 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_162 vdd in out_162 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_162 out_162 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_163 vdd in out_163 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_163 out_163 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_164 vdd in out_164 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_164 out_164 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_165 vdd in out_165 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_165 out_165 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_166 vdd in out_166 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_166 out_166 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_167 vdd in out_167 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_167 out_167 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_168 vdd in out_168 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_168 out_168 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_169 vdd in out_169 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_169 out_169 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_170 vdd in out_170 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_170 out_170 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_171 vdd in out_171 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_171 out_171 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_172 vdd in out_172 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_172 out_172 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_173 vdd in out_173 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_173 out_173 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_174 vdd in out_174 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_174 out_174 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_175 vdd in out_175 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_175 out_175 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_176 vdd in out_176 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_176 out_176 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_177 vdd in out_177 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_177 out_177 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_178 vdd in out_178 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_178 out_178 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_179 vdd in out_179 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_179 out_179 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_180 vdd in out_180 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_180 out_180 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_181 vdd in out_181 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_181 out_181 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_182 vdd in out_182 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_182 out_182 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_183 vdd in out_183 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_183 out_183 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_184 vdd in out_184 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_184 out_184 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_185 vdd in out_185 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_185 out_185 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_186 vdd in out_186 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_186 out_186 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_187 vdd in out_187 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_187 out_187 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_188 vdd in out_188 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_188 out_188 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_189 vdd in out_189 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_189 out_189 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_190 vdd in out_190 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_190 out_190 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_191 vdd in out_191 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_191 out_191 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_192 vdd in out_192 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_192 out_192 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_193 vdd in out_193 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_193 out_193 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_194 vdd in out_194 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_194 out_194 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_195 vdd in out_195 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_195 out_195 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_196 vdd in out_196 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_196 out_196 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_197 vdd in out_197 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_197 out_197 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_198 vdd in out_198 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_198 out_198 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_199 vdd in out_199 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_199 out_199 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1
XMA1_200 vdd in out_200 vss sg13_lv_nmos w=0.15u l=5.0u ng=1
XMA2_200 out_200 in vss vss sg13_lv_nmos w=0.3u l=5.0u ng=1

.control
op
let sample_1 = v(out_1)
print sample_1
let sample_2 = v(out_2)
print sample_2
let sample_3 = v(out_3)
print sample_3
let sample_4 = v(out_4)
print sample_4
let sample_5 = v(out_5)
print sample_5
let sample_6 = v(out_6)
print sample_6
let sample_7 = v(out_7)
print sample_7
let sample_8 = v(out_8)
print sample_8
let sample_9 = v(out_9)
print sample_9
let sample_10 = v(out_10)
print sample_10
let sample_11 = v(out_11)
print sample_11
let sample_12 = v(out_12)
print sample_12
let sample_13 = v(out_13)
print sample_13
let sample_14 = v(out_14)
print sample_14
let sample_15 = v(out_15)
print sample_15
let sample_16 = v(out_16)
print sample_16
let sample_17 = v(out_17)
print sample_17
let sample_18 = v(out_18)
print sample_18
let sample_19 = v(out_19)
print sample_19
let sample_20 = v(out_20)
print sample_20
let sample_21 = v(out_21)
print sample_21
let sample_22 = v(out_22)
print sample_22
let sample_23 = v(out_23)
print sample_23
let sample_24 = v(out_24)
print sample_24
let sample_25 = v(out_25)
print sample_25
let sample_26 = v(out_26)
print sample_26
let sample_27 = v(out_27)
print sample_27
let sample_28 = v(out_28)
print sample_28
let sample_29 = v(out_29)
print sample_29
let sample_30 = v(out_30)
print sample_30
let sample_31 = v(out_31)
print sample_31
let sample_32 = v(out_32)
print sample_32
let sample_33 = v(out_33)
print sample_33
let sample_34 = v(out_34)
print sample_34
let sample_35 = v(out_35)
print sample_35
let sample_36 = v(out_36)
print sample_36
let sample_37 = v(out_37)
print sample_37
let sample_38 = v(out_38)
print sample_38
let sample_39 = v(out_39)
print sample_39
let sample_40 = v(out_40)
print sample_40
let sample_41 = v(out_41)
print sample_41
let sample_42 = v(out_42)
print sample_42
let sample_43 = v(out_43)
print sample_43
let sample_44 = v(out_44)
print sample_44
let sample_45 = v(out_45)
print sample_45
let sample_46 = v(out_46)
print sample_46
let sample_47 = v(out_47)
print sample_47
let sample_48 = v(out_48)
print sample_48
let sample_49 = v(out_49)
print sample_49
let sample_50 = v(out_50)
print sample_50
let sample_51 = v(out_51)
print sample_51
let sample_52 = v(out_52)
print sample_52
let sample_53 = v(out_53)
print sample_53
let sample_54 = v(out_54)
print sample_54
let sample_55 = v(out_55)
print sample_55
let sample_56 = v(out_56)
print sample_56
let sample_57 = v(out_57)
print sample_57
let sample_58 = v(out_58)
print sample_58
let sample_59 = v(out_59)
print sample_59
let sample_60 = v(out_60)
print sample_60
let sample_61 = v(out_61)
print sample_61
let sample_62 = v(out_62)
print sample_62
let sample_63 = v(out_63)
print sample_63
let sample_64 = v(out_64)
print sample_64
let sample_65 = v(out_65)
print sample_65
let sample_66 = v(out_66)
print sample_66
let sample_67 = v(out_67)
print sample_67
let sample_68 = v(out_68)
print sample_68
let sample_69 = v(out_69)
print sample_69
let sample_70 = v(out_70)
print sample_70
let sample_71 = v(out_71)
print sample_71
let sample_72 = v(out_72)
print sample_72
let sample_73 = v(out_73)
print sample_73
let sample_74 = v(out_74)
print sample_74
let sample_75 = v(out_75)
print sample_75
let sample_76 = v(out_76)
print sample_76
let sample_77 = v(out_77)
print sample_77
let sample_78 = v(out_78)
print sample_78
let sample_79 = v(out_79)
print sample_79
let sample_80 = v(out_80)
print sample_80
let sample_81 = v(out_81)
print sample_81
let sample_82 = v(out_82)
print sample_82
let sample_83 = v(out_83)
print sample_83
let sample_84 = v(out_84)
print sample_84
let sample_85 = v(out_85)
print sample_85
let sample_86 = v(out_86)
print sample_86
let sample_87 = v(out_87)
print sample_87
let sample_88 = v(out_88)
print sample_88
let sample_89 = v(out_89)
print sample_89
let sample_90 = v(out_90)
print sample_90
let sample_91 = v(out_91)
print sample_91
let sample_92 = v(out_92)
print sample_92
let sample_93 = v(out_93)
print sample_93
let sample_94 = v(out_94)
print sample_94
let sample_95 = v(out_95)
print sample_95
let sample_96 = v(out_96)
print sample_96
let sample_97 = v(out_97)
print sample_97
let sample_98 = v(out_98)
print sample_98
let sample_99 = v(out_99)
print sample_99
let sample_100 = v(out_100)
print sample_100
let sample_101 = v(out_101)
print sample_101
let sample_102 = v(out_102)
print sample_102
let sample_103 = v(out_103)
print sample_103
let sample_104 = v(out_104)
print sample_104
let sample_105 = v(out_105)
print sample_105
let sample_106 = v(out_106)
print sample_106
let sample_107 = v(out_107)
print sample_107
let sample_108 = v(out_108)
print sample_108
let sample_109 = v(out_109)
print sample_109
let sample_110 = v(out_110)
print sample_110
let sample_111 = v(out_111)
print sample_111
let sample_112 = v(out_112)
print sample_112
let sample_113 = v(out_113)
print sample_113
let sample_114 = v(out_114)
print sample_114
let sample_115 = v(out_115)
print sample_115
let sample_116 = v(out_116)
print sample_116
let sample_117 = v(out_117)
print sample_117
let sample_118 = v(out_118)
print sample_118
let sample_119 = v(out_119)
print sample_119
let sample_120 = v(out_120)
print sample_120
let sample_121 = v(out_121)
print sample_121
let sample_122 = v(out_122)
print sample_122
let sample_123 = v(out_123)
print sample_123
let sample_124 = v(out_124)
print sample_124
let sample_125 = v(out_125)
print sample_125
let sample_126 = v(out_126)
print sample_126
let sample_127 = v(out_127)
print sample_127
let sample_128 = v(out_128)
print sample_128
let sample_129 = v(out_129)
print sample_129
let sample_130 = v(out_130)
print sample_130
let sample_131 = v(out_131)
print sample_131
let sample_132 = v(out_132)
print sample_132
let sample_133 = v(out_133)
print sample_133
let sample_134 = v(out_134)
print sample_134
let sample_135 = v(out_135)
print sample_135
let sample_136 = v(out_136)
print sample_136
let sample_137 = v(out_137)
print sample_137
let sample_138 = v(out_138)
print sample_138
let sample_139 = v(out_139)
print sample_139
let sample_140 = v(out_140)
print sample_140
let sample_141 = v(out_141)
print sample_141
let sample_142 = v(out_142)
print sample_142
let sample_143 = v(out_143)
print sample_143
let sample_144 = v(out_144)
print sample_144
let sample_145 = v(out_145)
print sample_145
let sample_146 = v(out_146)
print sample_146
let sample_147 = v(out_147)
print sample_147
let sample_148 = v(out_148)
print sample_148
let sample_149 = v(out_149)
print sample_149
let sample_150 = v(out_150)
print sample_150
let sample_151 = v(out_151)
print sample_151
let sample_152 = v(out_152)
print sample_152
let sample_153 = v(out_153)
print sample_153
let sample_154 = v(out_154)
print sample_154
let sample_155 = v(out_155)
print sample_155
let sample_156 = v(out_156)
print sample_156
let sample_157 = v(out_157)
print sample_157
let sample_158 = v(out_158)
print sample_158
let sample_159 = v(out_159)
print sample_159
let sample_160 = v(out_160)
print sample_160
let sample_161 = v(out_161)
print sample_161
let sample_162 = v(out_162)
print sample_162
let sample_163 = v(out_163)
print sample_163
let sample_164 = v(out_164)
print sample_164
let sample_165 = v(out_165)
print sample_165
let sample_166 = v(out_166)
print sample_166
let sample_167 = v(out_167)
print sample_167
let sample_168 = v(out_168)
print sample_168
let sample_169 = v(out_169)
print sample_169
let sample_170 = v(out_170)
print sample_170
let sample_171 = v(out_171)
print sample_171
let sample_172 = v(out_172)
print sample_172
let sample_173 = v(out_173)
print sample_173
let sample_174 = v(out_174)
print sample_174
let sample_175 = v(out_175)
print sample_175
let sample_176 = v(out_176)
print sample_176
let sample_177 = v(out_177)
print sample_177
let sample_178 = v(out_178)
print sample_178
let sample_179 = v(out_179)
print sample_179
let sample_180 = v(out_180)
print sample_180
let sample_181 = v(out_181)
print sample_181
let sample_182 = v(out_182)
print sample_182
let sample_183 = v(out_183)
print sample_183
let sample_184 = v(out_184)
print sample_184
let sample_185 = v(out_185)
print sample_185
let sample_186 = v(out_186)
print sample_186
let sample_187 = v(out_187)
print sample_187
let sample_188 = v(out_188)
print sample_188
let sample_189 = v(out_189)
print sample_189
let sample_190 = v(out_190)
print sample_190
let sample_191 = v(out_191)
print sample_191
let sample_192 = v(out_192)
print sample_192
let sample_193 = v(out_193)
print sample_193
let sample_194 = v(out_194)
print sample_194
let sample_195 = v(out_195)
print sample_195
let sample_196 = v(out_196)
print sample_196
let sample_197 = v(out_197)
print sample_197
let sample_198 = v(out_198)
print sample_198
let sample_199 = v(out_199)
print sample_199
let sample_200 = v(out_200)
print sample_200
.endc
.end
