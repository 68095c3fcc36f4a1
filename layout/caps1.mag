magic
tech ihp-sg13g2
timestamp 1798028332
<< checkpaint >>
rect -2270 12470 18510 14770
rect -2270 12270 30 12470
rect 90 12270 16150 12470
rect 16210 12270 18510 12470
rect -2270 -4170 18510 12270
<< metal4 >>
rect 1190 -1920 1290 -910
rect 3350 -2220 3450 -910
rect 3510 -2220 3610 -910
rect 5670 -1920 5770 -910
rect 5830 -1620 5930 -910
rect 7990 -2520 8090 -910
rect 8150 -1620 8250 -910
rect 10310 -2520 10410 -910
rect 10470 -2220 10570 -910
rect 12630 -1920 12730 -910
rect 12790 -1920 12890 -910
rect 14950 -2220 15050 -910
<< via4 >>
rect 1190 -910 1290 -810
rect 1190 -2020 1290 -1920
rect 3350 -910 3450 -810
rect 3350 -2320 3450 -2220
rect 3510 -910 3610 -810
rect 5670 -910 5770 -810
rect 5830 -910 5930 -810
rect 5830 -1720 5930 -1620
rect 7990 -910 8090 -810
rect 5670 -2020 5770 -1920
rect 3510 -2320 3610 -2220
rect 8150 -910 8250 -810
rect 8150 -1720 8250 -1620
rect 10310 -910 10410 -810
rect 7990 -2620 8090 -2520
rect 10470 -910 10570 -810
rect 12630 -910 12730 -810
rect 12630 -2020 12730 -1920
rect 12790 -910 12890 -810
rect 12790 -2020 12890 -1920
rect 14950 -910 15050 -810
rect 10470 -2320 10570 -2220
rect 14950 -2320 15050 -2220
rect 10310 -2620 10410 -2520
<< metal5 >>
rect -1270 11170 17510 11270
rect -1270 -1170 -1170 11170
rect -1070 10970 17310 11070
rect -1070 9030 970 10970
rect 1350 9030 3290 10970
rect 3670 9030 5610 10970
rect 5990 9030 7930 10970
rect 8310 9030 10250 10970
rect 10630 9030 12570 10970
rect 12950 9030 14890 10970
rect 15270 9030 17310 10970
rect -1070 8970 -970 9030
rect 17210 8970 17310 9030
rect -1070 7030 970 8970
rect -1070 6970 -970 7030
rect 1190 6970 1290 8970
rect 1350 7030 3450 8970
rect -1070 5030 970 6970
rect 1190 5030 3290 6970
rect -1070 4970 -970 5030
rect -1070 3030 970 4970
rect -1070 2970 -970 3030
rect 1190 2970 1290 5030
rect 3350 4970 3450 7030
rect 1350 3030 3450 4970
rect -1070 1030 970 2970
rect 1190 1030 3290 2970
rect -1070 970 -970 1030
rect -1070 -970 970 970
rect 1190 -810 1290 1030
rect 1350 -970 3290 970
rect 3350 -810 3450 3030
rect 3510 6970 3610 8970
rect 3670 7030 5770 8970
rect 3510 5030 5610 6970
rect 3510 2970 3610 5030
rect 5670 4970 5770 7030
rect 3670 3030 5770 4970
rect 3510 1030 5610 2970
rect 3510 -810 3610 1030
rect 3670 -970 5610 970
rect 5670 -810 5770 3030
rect 5830 6970 5930 8970
rect 5990 7030 8090 8970
rect 5830 5030 7930 6970
rect 5830 2970 5930 5030
rect 7990 4970 8090 7030
rect 5990 3030 8090 4970
rect 5830 1030 7930 2970
rect 5830 -810 5930 1030
rect 5990 -970 7930 970
rect 7990 -810 8090 3030
rect 8150 7030 10250 8970
rect 8150 4970 8250 7030
rect 10310 6970 10410 8970
rect 8310 5030 10410 6970
rect 8150 3030 10250 4970
rect 8150 -810 8250 3030
rect 10310 2970 10410 5030
rect 8310 1030 10410 2970
rect 8310 -970 10250 970
rect 10310 -810 10410 1030
rect 10470 7030 12570 8970
rect 10470 4970 10570 7030
rect 12630 6970 12730 8970
rect 10630 5030 12730 6970
rect 10470 3030 12570 4970
rect 10470 -810 10570 3030
rect 12630 2970 12730 5030
rect 10630 1030 12730 2970
rect 10630 -970 12570 970
rect 12630 -810 12730 1030
rect 12790 7030 14890 8970
rect 12790 4970 12890 7030
rect 14950 6970 15050 8970
rect 15270 7030 17310 8970
rect 17210 6970 17310 7030
rect 12950 5030 15050 6970
rect 15270 5030 17310 6970
rect 12790 3030 14890 4970
rect 12790 -810 12890 3030
rect 14950 2970 15050 5030
rect 17210 4970 17310 5030
rect 15270 3030 17310 4970
rect 17210 2970 17310 3030
rect 12950 1030 15050 2970
rect 15270 1030 17310 2970
rect 12950 -970 14890 970
rect 14950 -810 15050 1030
rect 17210 970 17310 1030
rect 15270 -970 17310 970
rect -1070 -1070 17310 -970
rect 17410 -1170 17510 11170
rect -1270 -1270 17510 -1170
rect -1270 -2970 -970 -1270
rect 1090 -1620 15150 -1570
rect 1090 -1720 5830 -1620
rect 5930 -1720 8150 -1620
rect 8250 -1720 15150 -1620
rect 1090 -1770 15150 -1720
rect 1090 -1920 15150 -1870
rect 1090 -2020 1190 -1920
rect 1290 -2020 5670 -1920
rect 5770 -2020 12630 -1920
rect 12730 -2020 12790 -1920
rect 12890 -2020 15150 -1920
rect 1090 -2070 15150 -2020
rect 1090 -2220 15150 -2170
rect 1090 -2320 3350 -2220
rect 3450 -2320 3510 -2220
rect 3610 -2320 10470 -2220
rect 10570 -2320 14950 -2220
rect 15050 -2320 15150 -2220
rect 1090 -2370 15150 -2320
rect 1090 -2520 15150 -2470
rect 1090 -2620 7990 -2520
rect 8090 -2620 10310 -2520
rect 10410 -2620 15150 -2520
rect 1090 -2670 15150 -2620
rect 17210 -2970 17510 -1270
rect -1270 -3170 17510 -2970
<< via5 >>
rect -1170 11070 17410 11170
rect -1170 -1070 -1070 11070
rect 17310 -1070 17410 11070
rect -1170 -1170 17410 -1070
<< mimcap >>
rect -910 10890 910 10910
rect -910 9110 -890 10890
rect 890 9110 910 10890
rect -910 9090 910 9110
rect 1410 10890 3230 10910
rect 1410 9110 1430 10890
rect 3210 9110 3230 10890
rect 1410 9090 3230 9110
rect 3730 10890 5550 10910
rect 3730 9110 3750 10890
rect 5530 9110 5550 10890
rect 3730 9090 5550 9110
rect 6050 10890 7870 10910
rect 6050 9110 6070 10890
rect 7850 9110 7870 10890
rect 6050 9090 7870 9110
rect 8370 10890 10190 10910
rect 8370 9110 8390 10890
rect 10170 9110 10190 10890
rect 8370 9090 10190 9110
rect 10690 10890 12510 10910
rect 10690 9110 10710 10890
rect 12490 9110 12510 10890
rect 10690 9090 12510 9110
rect 13010 10890 14830 10910
rect 13010 9110 13030 10890
rect 14810 9110 14830 10890
rect 13010 9090 14830 9110
rect 15330 10890 17150 10910
rect 15330 9110 15350 10890
rect 17130 9110 17150 10890
rect 15330 9090 17150 9110
rect -910 8890 910 8910
rect -910 7110 -890 8890
rect 890 7110 910 8890
rect -910 7090 910 7110
rect 1410 8890 3230 8910
rect 1410 7110 1430 8890
rect 3210 7110 3230 8890
rect 1410 7090 3230 7110
rect 3730 8890 5550 8910
rect 3730 7110 3750 8890
rect 5530 7110 5550 8890
rect 3730 7090 5550 7110
rect 6050 8890 7870 8910
rect 6050 7110 6070 8890
rect 7850 7110 7870 8890
rect 6050 7090 7870 7110
rect 8370 8890 10190 8910
rect 8370 7110 8390 8890
rect 10170 7110 10190 8890
rect 8370 7090 10190 7110
rect 10690 8890 12510 8910
rect 10690 7110 10710 8890
rect 12490 7110 12510 8890
rect 10690 7090 12510 7110
rect 13010 8890 14830 8910
rect 13010 7110 13030 8890
rect 14810 7110 14830 8890
rect 13010 7090 14830 7110
rect 15330 8890 17150 8910
rect 15330 7110 15350 8890
rect 17130 7110 17150 8890
rect 15330 7090 17150 7110
rect -910 6890 910 6910
rect -910 5110 -890 6890
rect 890 5110 910 6890
rect -910 5090 910 5110
rect 1410 6890 3230 6910
rect 1410 5110 1430 6890
rect 3210 5110 3230 6890
rect 1410 5090 3230 5110
rect 3730 6890 5550 6910
rect 3730 5110 3750 6890
rect 5530 5110 5550 6890
rect 3730 5090 5550 5110
rect 6050 6890 7870 6910
rect 6050 5110 6070 6890
rect 7850 5110 7870 6890
rect 6050 5090 7870 5110
rect 8370 6890 10190 6910
rect 8370 5110 8390 6890
rect 10170 5110 10190 6890
rect 8370 5090 10190 5110
rect 10690 6890 12510 6910
rect 10690 5110 10710 6890
rect 12490 5110 12510 6890
rect 10690 5090 12510 5110
rect 13010 6890 14830 6910
rect 13010 5110 13030 6890
rect 14810 5110 14830 6890
rect 13010 5090 14830 5110
rect 15330 6890 17150 6910
rect 15330 5110 15350 6890
rect 17130 5110 17150 6890
rect 15330 5090 17150 5110
rect -910 4890 910 4910
rect -910 3110 -890 4890
rect 890 3110 910 4890
rect -910 3090 910 3110
rect 1410 4890 3230 4910
rect 1410 3110 1430 4890
rect 3210 3110 3230 4890
rect 1410 3090 3230 3110
rect 3730 4890 5550 4910
rect 3730 3110 3750 4890
rect 5530 3110 5550 4890
rect 3730 3090 5550 3110
rect 6050 4890 7870 4910
rect 6050 3110 6070 4890
rect 7850 3110 7870 4890
rect 6050 3090 7870 3110
rect 8370 4890 10190 4910
rect 8370 3110 8390 4890
rect 10170 3110 10190 4890
rect 8370 3090 10190 3110
rect 10690 4890 12510 4910
rect 10690 3110 10710 4890
rect 12490 3110 12510 4890
rect 10690 3090 12510 3110
rect 13010 4890 14830 4910
rect 13010 3110 13030 4890
rect 14810 3110 14830 4890
rect 13010 3090 14830 3110
rect 15330 4890 17150 4910
rect 15330 3110 15350 4890
rect 17130 3110 17150 4890
rect 15330 3090 17150 3110
rect -910 2890 910 2910
rect -910 1110 -890 2890
rect 890 1110 910 2890
rect -910 1090 910 1110
rect 1410 2890 3230 2910
rect 1410 1110 1430 2890
rect 3210 1110 3230 2890
rect 1410 1090 3230 1110
rect 3730 2890 5550 2910
rect 3730 1110 3750 2890
rect 5530 1110 5550 2890
rect 3730 1090 5550 1110
rect 6050 2890 7870 2910
rect 6050 1110 6070 2890
rect 7850 1110 7870 2890
rect 6050 1090 7870 1110
rect 8370 2890 10190 2910
rect 8370 1110 8390 2890
rect 10170 1110 10190 2890
rect 8370 1090 10190 1110
rect 10690 2890 12510 2910
rect 10690 1110 10710 2890
rect 12490 1110 12510 2890
rect 10690 1090 12510 1110
rect 13010 2890 14830 2910
rect 13010 1110 13030 2890
rect 14810 1110 14830 2890
rect 13010 1090 14830 1110
rect 15330 2890 17150 2910
rect 15330 1110 15350 2890
rect 17130 1110 17150 2890
rect 15330 1090 17150 1110
rect -910 890 910 910
rect -910 -890 -890 890
rect 890 -890 910 890
rect -910 -910 910 -890
rect 1410 890 3230 910
rect 1410 -890 1430 890
rect 3210 -890 3230 890
rect 1410 -910 3230 -890
rect 3730 890 5550 910
rect 3730 -890 3750 890
rect 5530 -890 5550 890
rect 3730 -910 5550 -890
rect 6050 890 7870 910
rect 6050 -890 6070 890
rect 7850 -890 7870 890
rect 6050 -910 7870 -890
rect 8370 890 10190 910
rect 8370 -890 8390 890
rect 10170 -890 10190 890
rect 8370 -910 10190 -890
rect 10690 890 12510 910
rect 10690 -890 10710 890
rect 12490 -890 12510 890
rect 10690 -910 12510 -890
rect 13010 890 14830 910
rect 13010 -890 13030 890
rect 14810 -890 14830 890
rect 13010 -910 14830 -890
rect 15330 890 17150 910
rect 15330 -890 15350 890
rect 17130 -890 17150 890
rect 15330 -910 17150 -890
<< mimcapcontact >>
rect -890 9110 890 10890
rect 1430 9110 3210 10890
rect 3750 9110 5530 10890
rect 6070 9110 7850 10890
rect 8390 9110 10170 10890
rect 10710 9110 12490 10890
rect 13030 9110 14810 10890
rect 15350 9110 17130 10890
rect -890 7110 890 8890
rect 1430 7110 3210 8890
rect 3750 7110 5530 8890
rect 6070 7110 7850 8890
rect 8390 7110 10170 8890
rect 10710 7110 12490 8890
rect 13030 7110 14810 8890
rect 15350 7110 17130 8890
rect -890 5110 890 6890
rect 1430 5110 3210 6890
rect 3750 5110 5530 6890
rect 6070 5110 7850 6890
rect 8390 5110 10170 6890
rect 10710 5110 12490 6890
rect 13030 5110 14810 6890
rect 15350 5110 17130 6890
rect -890 3110 890 4890
rect 1430 3110 3210 4890
rect 3750 3110 5530 4890
rect 6070 3110 7850 4890
rect 8390 3110 10170 4890
rect 10710 3110 12490 4890
rect 13030 3110 14810 4890
rect 15350 3110 17130 4890
rect -890 1110 890 2890
rect 1430 1110 3210 2890
rect 3750 1110 5530 2890
rect 6070 1110 7850 2890
rect 8390 1110 10170 2890
rect 10710 1110 12490 2890
rect 13030 1110 14810 2890
rect 15350 1110 17130 2890
rect -890 -890 890 890
rect 1430 -890 3210 890
rect 3750 -890 5530 890
rect 6070 -890 7850 890
rect 8390 -890 10170 890
rect 10710 -890 12490 890
rect 13030 -890 14810 890
rect 15350 -890 17130 890
<< metal6 >>
rect -1270 13470 17510 13770
rect -1270 11270 -970 13470
rect 1090 12970 7500 13270
rect 7700 12970 9820 13270
rect 10020 12970 15150 13270
rect 1090 12470 2860 12770
rect 3060 12470 5180 12770
rect 5380 12470 12140 12770
rect 12340 12470 14460 12770
rect 14660 12470 15150 12770
rect 1090 11970 1580 12270
rect 1780 11970 3900 12270
rect 4100 11970 10860 12270
rect 11060 11970 13180 12270
rect 13380 11970 15150 12270
rect 1090 11470 6220 11770
rect 6420 11470 8540 11770
rect 8740 11470 15150 11770
rect 17210 11270 17510 13470
rect -1270 11170 17510 11270
rect -1270 -1170 -1170 11170
rect -1070 10970 17310 11070
rect -1070 10890 890 10970
rect -1070 9110 -890 10890
rect 1430 10890 3210 10970
rect 3750 10890 5530 10970
rect 6070 10890 7850 10970
rect 8390 10890 10170 10970
rect 10710 10890 12490 10970
rect 13030 10890 14810 10970
rect 15350 10890 17310 10970
rect 17130 9110 17310 10890
rect -1070 8890 -970 9110
rect 17210 8890 17310 9110
rect -1070 7110 -890 8890
rect 17130 7110 17310 8890
rect -1070 6890 -970 7110
rect 17210 6890 17310 7110
rect -1070 5110 -890 6890
rect 17130 5110 17310 6890
rect -1070 4890 -970 5110
rect 17210 4890 17310 5110
rect -1070 3110 -890 4890
rect 17130 3110 17310 4890
rect -1070 2890 -970 3110
rect 17210 2890 17310 3110
rect -1070 1110 -890 2890
rect 17130 1110 17310 2890
rect -1070 890 -970 1110
rect 17210 890 17310 1110
rect -1070 -890 -890 890
rect -1070 -970 890 -890
rect 1430 -970 3210 -890
rect 3750 -970 5530 -890
rect 6070 -970 7850 -890
rect 8390 -970 10170 -890
rect 10710 -970 12490 -890
rect 13030 -970 14810 -890
rect 17130 -890 17310 890
rect 15350 -970 17310 -890
rect -1070 -1070 17310 -970
rect 17410 -1170 17510 11170
rect -1270 -1270 17510 -1170
<< via6 >>
rect 7500 12970 7700 13270
rect 9820 12970 10020 13270
rect 2860 12470 3060 12770
rect 5180 12470 5380 12770
rect 12140 12470 12340 12770
rect 14460 12470 14660 12770
rect 1580 11970 1780 12270
rect 3900 11970 4100 12270
rect 10860 11970 11060 12270
rect 13180 11970 13380 12270
rect 6220 11470 6420 11770
rect 8540 11470 8740 11770
rect 2860 7210 3060 8790
rect 3900 7210 4100 8790
rect 7500 7210 7700 8790
rect 8540 7210 8740 8790
rect 12140 7210 12340 8790
rect 13180 7210 13380 8790
rect 1580 5210 1780 6790
rect 5180 5210 5380 6790
rect 6220 5210 6420 6790
rect 9820 5210 10020 6790
rect 10860 5210 11060 6790
rect 14460 5210 14660 6790
rect 2860 3210 3060 4790
rect 3900 3210 4100 4790
rect 7500 3210 7700 4790
rect 8540 3210 8740 4790
rect 12140 3210 12340 4790
rect 13180 3210 13380 4790
rect 1580 1210 1780 2790
rect 5180 1210 5380 2790
rect 6220 1210 6420 2790
rect 9820 1210 10020 2790
rect 10860 1210 11060 2790
rect 14460 1210 14660 2790
<< metal7 >>
rect 1580 6790 1780 11970
rect 1580 2790 1780 5210
rect 1580 1110 1780 1210
rect 2860 8790 3060 12470
rect 2860 4790 3060 7210
rect 2860 1110 3060 3210
rect 3900 8790 4100 11970
rect 3900 4790 4100 7210
rect 3900 1110 4100 3210
rect 5180 6790 5380 12470
rect 5180 2790 5380 5210
rect 5180 1110 5380 1210
rect 6220 6790 6420 11470
rect 6220 2790 6420 5210
rect 6220 1110 6420 1210
rect 7500 8790 7700 12970
rect 7500 4790 7700 7210
rect 7500 1110 7700 3210
rect 8540 8790 8740 11470
rect 8540 4790 8740 7210
rect 8540 1110 8740 3210
rect 9820 6790 10020 12970
rect 9820 2790 10020 5210
rect 9820 1110 10020 1210
rect 10860 6790 11060 11970
rect 10860 2790 11060 5210
rect 10860 1110 11060 1210
rect 12140 8790 12340 12470
rect 12140 4790 12340 7210
rect 12140 1110 12340 3210
rect 13180 8790 13380 11970
rect 13180 4790 13380 7210
rect 13180 1110 13380 3210
rect 14460 6790 14660 12470
rect 14460 2790 14660 5210
rect 14460 1110 14660 1210
<< labels >>
rlabel metal5 1190 -1670 1190 -1670 0 bp
port 1 nsew
rlabel metal6 1190 11620 1190 11620 0 tp
port 2 nsew
rlabel metal6 1190 12120 1190 12120 0 gp
port 3 nsew
rlabel metal5 1190 -1970 1190 -1970 0 op
port 4 nsew
rlabel metal5 1190 -2570 1190 -2570 0 bn
port 5 nsew
rlabel metal6 1190 13120 1190 13120 0 tn
port 6 nsew
rlabel metal6 1190 12620 1190 12620 0 gn
port 7 nsew
rlabel metal5 1190 -2270 1190 -2270 0 on
port 8 nsew
rlabel metal5 -1220 -1220 -1220 -1220 0 vss
port 9 nsew
<< properties >>
string generator layout/caps1.tcl with sg13g2::cap_cmim_draw
<< end >>
