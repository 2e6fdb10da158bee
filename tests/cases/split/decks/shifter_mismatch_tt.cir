level shifter MF and MS at tt, 200 copies
.lib cornerMOSlv.lib mos_tt_mismatch
.option seed=7
.temp 27
.option tnom=27 gmin=1e-15

vdd vdd 0 1.2
vss vss 0 0
va a 0 0.08483872
vbp vbp 0 0.7246338

XMF_1 vss a out_1 out_1 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_1 out_1 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_2 vss a out_2 out_2 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_2 out_2 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_3 vss a out_3 out_3 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_3 out_3 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_4 vss a out_4 out_4 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_4 out_4 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_5 vss a out_5 out_5 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_5 out_5 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_6 vss a out_6 out_6 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_6 out_6 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_7 vss a out_7 out_7 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_7 out_7 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_8 vss a out_8 out_8 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_8 out_8 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_9 vss a out_9 out_9 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_9 out_9 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_10 vss a out_10 out_10 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_10 out_10 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_11 vss a out_11 out_11 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_11 out_11 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_12 vss a out_12 out_12 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_12 out_12 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_13 vss a out_13 out_13 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_13 out_13 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_14 vss a out_14 out_14 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_14 out_14 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_15 vss a out_15 out_15 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_15 out_15 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_16 vss a out_16 out_16 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_16 out_16 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_17 vss a out_17 out_17 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_17 out_17 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_18 vss a out_18 out_18 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_18 out_18 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_19 vss a out_19 out_19 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_19 out_19 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_20 vss a out_20 out_20 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_20 out_20 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_21 vss a out_21 out_21 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_21 out_21 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_22 vss a out_22 out_22 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_22 out_22 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_23 vss a out_23 out_23 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_23 out_23 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_24 vss a out_24 out_24 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_24 out_24 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_25 vss a out_25 out_25 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_25 out_25 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_26 vss a out_26 out_26 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_26 out_26 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_27 vss a out_27 out_27 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_27 out_27 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_28 vss a out_28 out_28 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_28 out_28 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_29 vss a out_29 out_29 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_29 out_29 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_30 vss a out_30 out_30 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_30 out_30 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_31 vss a out_31 out_31 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_31 out_31 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_32 vss a out_32 out_32 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_32 out_32 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_33 vss a out_33 out_33 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_33 out_33 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_34 vss a out_34 out_34 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_34 out_34 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_35 vss a out_35 out_35 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_35 out_35 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_36 vss a out_36 out_36 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_36 out_36 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_37 vss a out_37 out_37 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_37 out_37 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_38 vss a out_38 out_38 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_38 out_38 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_39 vss a out_39 out_39 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_39 out_39 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_40 vss a out_40 out_40 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_40 out_40 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_41 vss a out_41 out_41 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_41 out_41 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_42 vss a out_42 out_42 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_42 out_42 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_43 vss a out_43 out_43 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_43 out_43 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_44 vss a out_44 out_44 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_44 out_44 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_45 vss a out_45 out_45 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_45 out_45 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_46 vss a out_46 out_46 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_46 out_46 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_47 vss a out_47 out_47 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_47 out_47 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_48 vss a out_48 out_48 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_48 out_48 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_49 vss a out_49 out_49 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_49 out_49 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_50 vss a out_50 out_50 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_50 out_50 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_51 vss a out_51 out_51 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_51 out_51 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_52 vss a out_52 out_52 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_52 out_52 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_53 vss a out_53 out_53 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_53 out_53 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_54 vss a out_54 out_54 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_54 out_54 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_55 vss a out_55 out_55 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_55 out_55 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_56 vss a out_56 out_56 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_56 out_56 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_57 vss a out_57 out_57 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_57 out_57 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_58 vss a out_58 out_58 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_58 out_58 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_59 vss a out_59 out_59 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_59 out_59 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_60 vss a out_60 out_60 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_60 out_60 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_61 vss a out_61 out_61 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_61 out_61 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_62 vss a out_62 out_62 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_62 out_62 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_63 vss a out_63 out_63 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_63 out_63 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_64 vss a out_64 out_64 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_64 out_64 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_65 vss a out_65 out_65 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_65 out_65 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_66 vss a out_66 out_66 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_66 out_66 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_67 vss a out_67 out_67 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_67 out_67 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_68 vss a out_68 out_68 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_68 out_68 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_69 vss a out_69 out_69 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_69 out_69 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_70 vss a out_70 out_70 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_70 out_70 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_71 vss a out_71 out_71 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_71 out_71 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_72 vss a out_72 out_72 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_72 out_72 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_73 vss a out_73 out_73 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_73 out_73 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_74 vss a out_74 out_74 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_74 out_74 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_75 vss a out_75 out_75 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_75 out_75 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_76 vss a out_76 out_76 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_76 out_76 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_77 vss a out_77 out_77 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_77 out_77 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_78 vss a out_78 out_78 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_78 out_78 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_79 vss a out_79 out_79 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_79 out_79 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_80 vss a out_80 out_80 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_80 out_80 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_81 vss a out_81 out_81 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_81 out_81 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_82 vss a out_82 out_82 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_82 out_82 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_83 vss a out_83 out_83 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_83 out_83 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_84 vss a out_84 out_84 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_84 out_84 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_85 vss a out_85 out_85 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_85 out_85 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_86 vss a out_86 out_86 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_86 out_86 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_87 vss a out_87 out_87 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_87 out_87 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_88 vss a out_88 out_88 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_88 out_88 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_89 vss a out_89 out_89 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_89 out_89 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_90 vss a out_90 out_90 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_90 out_90 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_91 vss a out_91 out_91 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_91 out_91 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_92 vss a out_92 out_92 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_92 out_92 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_93 vss a out_93 out_93 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_93 out_93 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_94 vss a out_94 out_94 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_94 out_94 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_95 vss a out_95 out_95 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_95 out_95 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_96 vss a out_96 out_96 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_96 out_96 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_97 vss a out_97 out_97 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_97 out_97 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_98 vss a out_98 out_98 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_98 out_98 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_99 vss a out_99 out_99 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_99 out_99 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_100 vss a out_100 out_100 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_100 out_100 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_101 vss a out_101 out_101 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_101 out_101 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_102 vss a out_102 out_102 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_102 out_102 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_103 vss a out_103 out_103 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_103 out_103 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_104 vss a out_104 out_104 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_104 out_104 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_105 vss a out_105 out_105 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_105 out_105 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_106 vss a out_106 out_106 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_106 out_106 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_107 vss a out_107 out_107 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_107 out_107 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_108 vss a out_108 out_108 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_108 out_108 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_109 vss a out_109 out_109 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_109 out_109 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_110 vss a out_110 out_110 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_110 out_110 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_111 vss a out_111 out_111 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_111 out_111 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_112 vss a out_112 out_112 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_112 out_112 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_113 vss a out_113 out_113 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_113 out_113 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_114 vss a out_114 out_114 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_114 out_114 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_115 vss a out_115 out_115 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_115 out_115 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_116 vss a out_116 out_116 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_116 out_116 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_117 vss a out_117 out_117 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_117 out_117 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_118 vss a out_118 out_118 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_118 out_118 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_119 vss a out_119 out_119 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_119 out_119 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_120 vss a out_120 out_120 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_120 out_120 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_121 vss a out_121 out_121 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_121 out_121 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_122 vss a out_122 out_122 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_122 out_122 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_123 vss a out_123 out_123 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_123 out_123 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_124 vss a out_124 out_124 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_124 out_124 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_125 vss a out_125 out_125 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_125 out_125 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_126 vss a out_126 out_126 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_126 out_126 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_127 vss a out_127 out_127 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_127 out_127 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_128 vss a out_128 out_128 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_128 out_128 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_129 vss a out_129 out_129 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_129 out_129 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_130 vss a out_130 out_130 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_130 out_130 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_131 vss a out_131 out_131 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_131 out_131 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_132 vss a out_132 out_132 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_132 out_132 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_133 vss a out_133 out_133 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_133 out_133 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_134 vss a out_134 out_134 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_134 out_134 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_135 vss a out_135 out_135 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_135 out_135 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_136 vss a out_136 out_136 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_136 out_136 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_137 vss a out_137 out_137 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_137 out_137 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_138 vss a out_138 out_138 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_138 out_138 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_139 vss a out_139 out_139 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_139 out_139 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_140 vss a out_140 out_140 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_140 out_140 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_141 vss a out_141 out_141 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_141 out_141 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_142 vss a out_142 out_142 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_142 out_142 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_143 vss a out_143 out_143 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_143 out_143 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_144 vss a out_144 out_144 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_144 out_144 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_145 vss a out_145 out_145 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_145 out_145 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_146 vss a out_146 out_146 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_146 out_146 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_147 vss a out_147 out_147 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_147 out_147 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_148 vss a out_148 out_148 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_148 out_148 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_149 vss a out_149 out_149 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_149 out_149 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_150 vss a out_150 out_150 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_150 out_150 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_151 vss a out_151 out_151 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_151 out_151 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_152 vss a out_152 out_152 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_152 out_152 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_153 vss a out_153 out_153 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_153 out_153 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_154 vss a out_154 out_154 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_154 out_154 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_155 vss a out_155 out_155 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_155 out_155 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_156 vss a out_156 out_156 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_156 out_156 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_157 vss a out_157 out_157 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_157 out_157 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_158 vss a out_158 out_158 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_158 out_158 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_159 vss a out_159 out_159 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_159 out_159 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_160 vss a out_160 out_160 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_160 out_160 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_161 vss a out_161 out_161 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_161 out_161 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_162 vss a out_162 out_162 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_162 out_162 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_163 vss a out_163 out_163 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_163 out_163 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_164 vss a out_164 out_164 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_164 out_164 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_165 vss a out_165 out_165 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_165 out_165 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_166 vss a out_166 out_166 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_166 out_166 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_167 vss a out_167 out_167 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_167 out_167 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_168 vss a out_168 out_168 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_168 out_168 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_169 vss a out_169 out_169 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_169 out_169 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_170 vss a out_170 out_170 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_170 out_170 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_171 vss a out_171 out_171 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_171 out_171 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_172 vss a out_172 out_172 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_172 out_172 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_173 vss a out_173 out_173 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_173 out_173 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_174 vss a out_174 out_174 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_174 out_174 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_175 vss a out_175 out_175 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_175 out_175 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_176 vss a out_176 out_176 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_176 out_176 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_177 vss a out_177 out_177 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_177 out_177 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_178 vss a out_178 out_178 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_178 out_178 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_179 vss a out_179 out_179 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_179 out_179 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_180 vss a out_180 out_180 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_180 out_180 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_181 vss a out_181 out_181 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_181 out_181 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_182 vss a out_182 out_182 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_182 out_182 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_183 vss a out_183 out_183 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_183 out_183 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_184 vss a out_184 out_184 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_184 out_184 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_185 vss a out_185 out_185 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_185 out_185 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_186 vss a out_186 out_186 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_186 out_186 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_187 vss a out_187 out_187 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_187 out_187 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_188 vss a out_188 out_188 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_188 out_188 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_189 vss a out_189 out_189 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_189 out_189 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_190 vss a out_190 out_190 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_190 out_190 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_191 vss a out_191 out_191 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_191 out_191 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_192 vss a out_192 out_192 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_192 out_192 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_193 vss a out_193 out_193 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_193 out_193 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_194 vss a out_194 out_194 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_194 out_194 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_195 vss a out_195 out_195 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_195 out_195 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_196 vss a out_196 out_196 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_196 out_196 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_197 vss a out_197 out_197 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_197 out_197 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_198 vss a out_198 out_198 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_198 out_198 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_199 vss a out_199 out_199 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_199 out_199 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1
XMF_200 vss a out_200 out_200 sg13_lv_pmos w=1.0u l=5.0u ng=1
XMS_200 out_200 vbp vdd vdd sg13_lv_pmos w=1.0u l=5.0u ng=1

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
