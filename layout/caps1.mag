magic
tech ihp-sg13g2
timestamp 1798164195
<< checkpaint >>
rect -2270 -4470 23150 13270
<< psubdiff >>
rect -1142 9135 22022 9142
rect -1142 -1135 -1135 9135
rect -1105 9098 21985 9105
rect -1105 -1098 -1098 9098
rect 21978 -1098 21985 9098
rect -1105 -1105 21985 -1098
rect 22015 -1135 22022 9135
rect -1142 -1142 22022 -1135
<< psubdiffcont >>
rect -1135 9105 22015 9135
rect -1135 -1105 -1105 9105
rect 21985 -1105 22015 9105
rect -1135 -1135 22015 -1105
<< metal1 >>
rect -1140 9135 22020 9140
rect -1140 -1135 -1135 9135
rect -1105 9100 21985 9105
rect -1105 -1100 -1100 9100
rect 21980 -1100 21985 9100
rect -1105 -1105 21985 -1100
rect 22015 -1135 22020 9135
rect -1140 -1140 22020 -1135
<< via1 >>
rect -580 9110 -560 9130
rect 420 9110 440 9130
rect 1420 9110 1440 9130
rect 2420 9110 2440 9130
rect 3420 9110 3440 9130
rect 4420 9110 4440 9130
rect 5420 9110 5440 9130
rect 6420 9110 6440 9130
rect 7420 9110 7440 9130
rect 8420 9110 8440 9130
rect 9420 9110 9440 9130
rect 10420 9110 10440 9130
rect 11420 9110 11440 9130
rect 12420 9110 12440 9130
rect 13420 9110 13440 9130
rect 14420 9110 14440 9130
rect 15420 9110 15440 9130
rect 16420 9110 16440 9130
rect 17420 9110 17440 9130
rect 18420 9110 18440 9130
rect 19420 9110 19440 9130
rect 20420 9110 20440 9130
rect 21420 9110 21440 9130
rect -1130 8420 -1110 8440
rect -1130 7420 -1110 7440
rect -1130 6420 -1110 6440
rect -1130 5420 -1110 5440
rect -1130 4420 -1110 4440
rect -1130 3420 -1110 3440
rect -1130 2420 -1110 2440
rect -1130 1420 -1110 1440
rect -1130 420 -1110 440
rect -1130 -580 -1110 -560
rect 21990 8420 22010 8440
rect 21990 7420 22010 7440
rect 21990 6420 22010 6440
rect 21990 5420 22010 5440
rect 21990 4420 22010 4440
rect 21990 3420 22010 3440
rect 21990 2420 22010 2440
rect 21990 1420 22010 1440
rect 21990 420 22010 440
rect 21990 -580 22010 -560
<< metal2 >>
rect -590 9130 -550 9140
rect -590 9110 -580 9130
rect -560 9110 -550 9130
rect -590 9100 -550 9110
rect 410 9130 450 9140
rect 410 9110 420 9130
rect 440 9110 450 9130
rect 410 9100 450 9110
rect 1410 9130 1450 9140
rect 1410 9110 1420 9130
rect 1440 9110 1450 9130
rect 1410 9100 1450 9110
rect 2410 9130 2450 9140
rect 2410 9110 2420 9130
rect 2440 9110 2450 9130
rect 2410 9100 2450 9110
rect 3410 9130 3450 9140
rect 3410 9110 3420 9130
rect 3440 9110 3450 9130
rect 3410 9100 3450 9110
rect 4410 9130 4450 9140
rect 4410 9110 4420 9130
rect 4440 9110 4450 9130
rect 4410 9100 4450 9110
rect 5410 9130 5450 9140
rect 5410 9110 5420 9130
rect 5440 9110 5450 9130
rect 5410 9100 5450 9110
rect 6410 9130 6450 9140
rect 6410 9110 6420 9130
rect 6440 9110 6450 9130
rect 6410 9100 6450 9110
rect 7410 9130 7450 9140
rect 7410 9110 7420 9130
rect 7440 9110 7450 9130
rect 7410 9100 7450 9110
rect 8410 9130 8450 9140
rect 8410 9110 8420 9130
rect 8440 9110 8450 9130
rect 8410 9100 8450 9110
rect 9410 9130 9450 9140
rect 9410 9110 9420 9130
rect 9440 9110 9450 9130
rect 9410 9100 9450 9110
rect 10410 9130 10450 9140
rect 10410 9110 10420 9130
rect 10440 9110 10450 9130
rect 10410 9100 10450 9110
rect 11410 9130 11450 9140
rect 11410 9110 11420 9130
rect 11440 9110 11450 9130
rect 11410 9100 11450 9110
rect 12410 9130 12450 9140
rect 12410 9110 12420 9130
rect 12440 9110 12450 9130
rect 12410 9100 12450 9110
rect 13410 9130 13450 9140
rect 13410 9110 13420 9130
rect 13440 9110 13450 9130
rect 13410 9100 13450 9110
rect 14410 9130 14450 9140
rect 14410 9110 14420 9130
rect 14440 9110 14450 9130
rect 14410 9100 14450 9110
rect 15410 9130 15450 9140
rect 15410 9110 15420 9130
rect 15440 9110 15450 9130
rect 15410 9100 15450 9110
rect 16410 9130 16450 9140
rect 16410 9110 16420 9130
rect 16440 9110 16450 9130
rect 16410 9100 16450 9110
rect 17410 9130 17450 9140
rect 17410 9110 17420 9130
rect 17440 9110 17450 9130
rect 17410 9100 17450 9110
rect 18410 9130 18450 9140
rect 18410 9110 18420 9130
rect 18440 9110 18450 9130
rect 18410 9100 18450 9110
rect 19410 9130 19450 9140
rect 19410 9110 19420 9130
rect 19440 9110 19450 9130
rect 19410 9100 19450 9110
rect 20410 9130 20450 9140
rect 20410 9110 20420 9130
rect 20440 9110 20450 9130
rect 20410 9100 20450 9110
rect 21410 9130 21450 9140
rect 21410 9110 21420 9130
rect 21440 9110 21450 9130
rect 21410 9100 21450 9110
rect -1140 8440 -1100 8450
rect -1140 8420 -1130 8440
rect -1110 8420 -1100 8440
rect -1140 8410 -1100 8420
rect 21980 8440 22020 8450
rect 21980 8420 21990 8440
rect 22010 8420 22020 8440
rect 21980 8410 22020 8420
rect -1140 7440 -1100 7450
rect -1140 7420 -1130 7440
rect -1110 7420 -1100 7440
rect -1140 7410 -1100 7420
rect 21980 7440 22020 7450
rect 21980 7420 21990 7440
rect 22010 7420 22020 7440
rect 21980 7410 22020 7420
rect -1140 6440 -1100 6450
rect -1140 6420 -1130 6440
rect -1110 6420 -1100 6440
rect -1140 6410 -1100 6420
rect 21980 6440 22020 6450
rect 21980 6420 21990 6440
rect 22010 6420 22020 6440
rect 21980 6410 22020 6420
rect -1140 5440 -1100 5450
rect -1140 5420 -1130 5440
rect -1110 5420 -1100 5440
rect -1140 5410 -1100 5420
rect 21980 5440 22020 5450
rect 21980 5420 21990 5440
rect 22010 5420 22020 5440
rect 21980 5410 22020 5420
rect -1140 4440 -1100 4450
rect -1140 4420 -1130 4440
rect -1110 4420 -1100 4440
rect -1140 4410 -1100 4420
rect 21980 4440 22020 4450
rect 21980 4420 21990 4440
rect 22010 4420 22020 4440
rect 21980 4410 22020 4420
rect -1140 3440 -1100 3450
rect -1140 3420 -1130 3440
rect -1110 3420 -1100 3440
rect -1140 3410 -1100 3420
rect 21980 3440 22020 3450
rect 21980 3420 21990 3440
rect 22010 3420 22020 3440
rect 21980 3410 22020 3420
rect -1140 2440 -1100 2450
rect -1140 2420 -1130 2440
rect -1110 2420 -1100 2440
rect -1140 2410 -1100 2420
rect 21980 2440 22020 2450
rect 21980 2420 21990 2440
rect 22010 2420 22020 2440
rect 21980 2410 22020 2420
rect -1140 1440 -1100 1450
rect -1140 1420 -1130 1440
rect -1110 1420 -1100 1440
rect -1140 1410 -1100 1420
rect 21980 1440 22020 1450
rect 21980 1420 21990 1440
rect 22010 1420 22020 1440
rect 21980 1410 22020 1420
rect -1140 440 -1100 450
rect -1140 420 -1130 440
rect -1110 420 -1100 440
rect -1140 410 -1100 420
rect 21980 440 22020 450
rect 21980 420 21990 440
rect 22010 420 22020 440
rect 21980 410 22020 420
rect -1140 -560 -1100 -550
rect -1140 -580 -1130 -560
rect -1110 -580 -1100 -560
rect -1140 -590 -1100 -580
rect 21980 -560 22020 -550
rect 21980 -580 21990 -560
rect 22010 -580 22020 -560
rect 21980 -590 22020 -580
<< via2 >>
rect -580 9110 -560 9130
rect 420 9110 440 9130
rect 1420 9110 1440 9130
rect 2420 9110 2440 9130
rect 3420 9110 3440 9130
rect 4420 9110 4440 9130
rect 5420 9110 5440 9130
rect 6420 9110 6440 9130
rect 7420 9110 7440 9130
rect 8420 9110 8440 9130
rect 9420 9110 9440 9130
rect 10420 9110 10440 9130
rect 11420 9110 11440 9130
rect 12420 9110 12440 9130
rect 13420 9110 13440 9130
rect 14420 9110 14440 9130
rect 15420 9110 15440 9130
rect 16420 9110 16440 9130
rect 17420 9110 17440 9130
rect 18420 9110 18440 9130
rect 19420 9110 19440 9130
rect 20420 9110 20440 9130
rect 21420 9110 21440 9130
rect -1130 8420 -1110 8440
rect 21990 8420 22010 8440
rect -1130 7420 -1110 7440
rect 21990 7420 22010 7440
rect -1130 6420 -1110 6440
rect 21990 6420 22010 6440
rect -1130 5420 -1110 5440
rect 21990 5420 22010 5440
rect -1130 4420 -1110 4440
rect 21990 4420 22010 4440
rect -1130 3420 -1110 3440
rect 21990 3420 22010 3440
rect -1130 2420 -1110 2440
rect 21990 2420 22010 2440
rect -1130 1420 -1110 1440
rect 21990 1420 22010 1440
rect -1130 420 -1110 440
rect 21990 420 22010 440
rect -1130 -580 -1110 -560
rect 21990 -580 22010 -560
<< metal3 >>
rect -590 9130 -550 9140
rect -590 9110 -580 9130
rect -560 9110 -550 9130
rect -590 9100 -550 9110
rect 410 9130 450 9140
rect 410 9110 420 9130
rect 440 9110 450 9130
rect 410 9100 450 9110
rect 1410 9130 1450 9140
rect 1410 9110 1420 9130
rect 1440 9110 1450 9130
rect 1410 9100 1450 9110
rect 2410 9130 2450 9140
rect 2410 9110 2420 9130
rect 2440 9110 2450 9130
rect 2410 9100 2450 9110
rect 3410 9130 3450 9140
rect 3410 9110 3420 9130
rect 3440 9110 3450 9130
rect 3410 9100 3450 9110
rect 4410 9130 4450 9140
rect 4410 9110 4420 9130
rect 4440 9110 4450 9130
rect 4410 9100 4450 9110
rect 5410 9130 5450 9140
rect 5410 9110 5420 9130
rect 5440 9110 5450 9130
rect 5410 9100 5450 9110
rect 6410 9130 6450 9140
rect 6410 9110 6420 9130
rect 6440 9110 6450 9130
rect 6410 9100 6450 9110
rect 7410 9130 7450 9140
rect 7410 9110 7420 9130
rect 7440 9110 7450 9130
rect 7410 9100 7450 9110
rect 8410 9130 8450 9140
rect 8410 9110 8420 9130
rect 8440 9110 8450 9130
rect 8410 9100 8450 9110
rect 9410 9130 9450 9140
rect 9410 9110 9420 9130
rect 9440 9110 9450 9130
rect 9410 9100 9450 9110
rect 10410 9130 10450 9140
rect 10410 9110 10420 9130
rect 10440 9110 10450 9130
rect 10410 9100 10450 9110
rect 11410 9130 11450 9140
rect 11410 9110 11420 9130
rect 11440 9110 11450 9130
rect 11410 9100 11450 9110
rect 12410 9130 12450 9140
rect 12410 9110 12420 9130
rect 12440 9110 12450 9130
rect 12410 9100 12450 9110
rect 13410 9130 13450 9140
rect 13410 9110 13420 9130
rect 13440 9110 13450 9130
rect 13410 9100 13450 9110
rect 14410 9130 14450 9140
rect 14410 9110 14420 9130
rect 14440 9110 14450 9130
rect 14410 9100 14450 9110
rect 15410 9130 15450 9140
rect 15410 9110 15420 9130
rect 15440 9110 15450 9130
rect 15410 9100 15450 9110
rect 16410 9130 16450 9140
rect 16410 9110 16420 9130
rect 16440 9110 16450 9130
rect 16410 9100 16450 9110
rect 17410 9130 17450 9140
rect 17410 9110 17420 9130
rect 17440 9110 17450 9130
rect 17410 9100 17450 9110
rect 18410 9130 18450 9140
rect 18410 9110 18420 9130
rect 18440 9110 18450 9130
rect 18410 9100 18450 9110
rect 19410 9130 19450 9140
rect 19410 9110 19420 9130
rect 19440 9110 19450 9130
rect 19410 9100 19450 9110
rect 20410 9130 20450 9140
rect 20410 9110 20420 9130
rect 20440 9110 20450 9130
rect 20410 9100 20450 9110
rect 21410 9130 21450 9140
rect 21410 9110 21420 9130
rect 21440 9110 21450 9130
rect 21410 9100 21450 9110
rect -1140 8440 -1100 8450
rect -1140 8420 -1130 8440
rect -1110 8420 -1100 8440
rect -1140 8410 -1100 8420
rect 21980 8440 22020 8450
rect 21980 8420 21990 8440
rect 22010 8420 22020 8440
rect 21980 8410 22020 8420
rect -1140 7440 -1100 7450
rect -1140 7420 -1130 7440
rect -1110 7420 -1100 7440
rect -1140 7410 -1100 7420
rect 21980 7440 22020 7450
rect 21980 7420 21990 7440
rect 22010 7420 22020 7440
rect 21980 7410 22020 7420
rect -1140 6440 -1100 6450
rect -1140 6420 -1130 6440
rect -1110 6420 -1100 6440
rect -1140 6410 -1100 6420
rect 21980 6440 22020 6450
rect 21980 6420 21990 6440
rect 22010 6420 22020 6440
rect 21980 6410 22020 6420
rect -1140 5440 -1100 5450
rect -1140 5420 -1130 5440
rect -1110 5420 -1100 5440
rect -1140 5410 -1100 5420
rect 21980 5440 22020 5450
rect 21980 5420 21990 5440
rect 22010 5420 22020 5440
rect 21980 5410 22020 5420
rect -1140 4440 -1100 4450
rect -1140 4420 -1130 4440
rect -1110 4420 -1100 4440
rect -1140 4410 -1100 4420
rect 21980 4440 22020 4450
rect 21980 4420 21990 4440
rect 22010 4420 22020 4440
rect 21980 4410 22020 4420
rect -1140 3440 -1100 3450
rect -1140 3420 -1130 3440
rect -1110 3420 -1100 3440
rect -1140 3410 -1100 3420
rect 21980 3440 22020 3450
rect 21980 3420 21990 3440
rect 22010 3420 22020 3440
rect 21980 3410 22020 3420
rect -1140 2440 -1100 2450
rect -1140 2420 -1130 2440
rect -1110 2420 -1100 2440
rect -1140 2410 -1100 2420
rect 21980 2440 22020 2450
rect 21980 2420 21990 2440
rect 22010 2420 22020 2440
rect 21980 2410 22020 2420
rect -1140 1440 -1100 1450
rect -1140 1420 -1130 1440
rect -1110 1420 -1100 1440
rect -1140 1410 -1100 1420
rect 21980 1440 22020 1450
rect 21980 1420 21990 1440
rect 22010 1420 22020 1440
rect 21980 1410 22020 1420
rect -1140 440 -1100 450
rect -1140 420 -1130 440
rect -1110 420 -1100 440
rect -1140 410 -1100 420
rect 21980 440 22020 450
rect 21980 420 21990 440
rect 22010 420 22020 440
rect 21980 410 22020 420
rect -1140 -560 -1100 -550
rect -1140 -580 -1130 -560
rect -1110 -580 -1100 -560
rect -1140 -590 -1100 -580
rect 21980 -560 22020 -550
rect 21980 -580 21990 -560
rect 22010 -580 22020 -560
rect 21980 -590 22020 -580
<< via3 >>
rect -580 9110 -560 9130
rect 420 9110 440 9130
rect 1420 9110 1440 9130
rect 2420 9110 2440 9130
rect 3420 9110 3440 9130
rect 4420 9110 4440 9130
rect 5420 9110 5440 9130
rect 6420 9110 6440 9130
rect 7420 9110 7440 9130
rect 8420 9110 8440 9130
rect 9420 9110 9440 9130
rect 10420 9110 10440 9130
rect 11420 9110 11440 9130
rect 12420 9110 12440 9130
rect 13420 9110 13440 9130
rect 14420 9110 14440 9130
rect 15420 9110 15440 9130
rect 16420 9110 16440 9130
rect 17420 9110 17440 9130
rect 18420 9110 18440 9130
rect 19420 9110 19440 9130
rect 20420 9110 20440 9130
rect 21420 9110 21440 9130
rect -1130 8420 -1110 8440
rect 21990 8420 22010 8440
rect -1130 7420 -1110 7440
rect 21990 7420 22010 7440
rect -1130 6420 -1110 6440
rect 21990 6420 22010 6440
rect -1130 5420 -1110 5440
rect 21990 5420 22010 5440
rect -1130 4420 -1110 4440
rect 21990 4420 22010 4440
rect -1130 3420 -1110 3440
rect 21990 3420 22010 3440
rect -1130 2420 -1110 2440
rect 21990 2420 22010 2440
rect -1130 1420 -1110 1440
rect 21990 1420 22010 1440
rect -1130 420 -1110 440
rect 21990 420 22010 440
rect -1130 -580 -1110 -560
rect 21990 -580 22010 -560
<< metal4 >>
rect -590 9130 -550 9140
rect -590 9110 -580 9130
rect -560 9110 -550 9130
rect -590 9100 -550 9110
rect 410 9130 450 9140
rect 410 9110 420 9130
rect 440 9110 450 9130
rect 410 9100 450 9110
rect 1410 9130 1450 9140
rect 1410 9110 1420 9130
rect 1440 9110 1450 9130
rect 1410 9100 1450 9110
rect 2410 9130 2450 9140
rect 2410 9110 2420 9130
rect 2440 9110 2450 9130
rect 2410 9100 2450 9110
rect 3410 9130 3450 9140
rect 3410 9110 3420 9130
rect 3440 9110 3450 9130
rect 3410 9100 3450 9110
rect 4410 9130 4450 9140
rect 4410 9110 4420 9130
rect 4440 9110 4450 9130
rect 4410 9100 4450 9110
rect 5410 9130 5450 9140
rect 5410 9110 5420 9130
rect 5440 9110 5450 9130
rect 5410 9100 5450 9110
rect 6410 9130 6450 9140
rect 6410 9110 6420 9130
rect 6440 9110 6450 9130
rect 6410 9100 6450 9110
rect 7410 9130 7450 9140
rect 7410 9110 7420 9130
rect 7440 9110 7450 9130
rect 7410 9100 7450 9110
rect 8410 9130 8450 9140
rect 8410 9110 8420 9130
rect 8440 9110 8450 9130
rect 8410 9100 8450 9110
rect 9410 9130 9450 9140
rect 9410 9110 9420 9130
rect 9440 9110 9450 9130
rect 9410 9100 9450 9110
rect 10410 9130 10450 9140
rect 10410 9110 10420 9130
rect 10440 9110 10450 9130
rect 10410 9100 10450 9110
rect 11410 9130 11450 9140
rect 11410 9110 11420 9130
rect 11440 9110 11450 9130
rect 11410 9100 11450 9110
rect 12410 9130 12450 9140
rect 12410 9110 12420 9130
rect 12440 9110 12450 9130
rect 12410 9100 12450 9110
rect 13410 9130 13450 9140
rect 13410 9110 13420 9130
rect 13440 9110 13450 9130
rect 13410 9100 13450 9110
rect 14410 9130 14450 9140
rect 14410 9110 14420 9130
rect 14440 9110 14450 9130
rect 14410 9100 14450 9110
rect 15410 9130 15450 9140
rect 15410 9110 15420 9130
rect 15440 9110 15450 9130
rect 15410 9100 15450 9110
rect 16410 9130 16450 9140
rect 16410 9110 16420 9130
rect 16440 9110 16450 9130
rect 16410 9100 16450 9110
rect 17410 9130 17450 9140
rect 17410 9110 17420 9130
rect 17440 9110 17450 9130
rect 17410 9100 17450 9110
rect 18410 9130 18450 9140
rect 18410 9110 18420 9130
rect 18440 9110 18450 9130
rect 18410 9100 18450 9110
rect 19410 9130 19450 9140
rect 19410 9110 19420 9130
rect 19440 9110 19450 9130
rect 19410 9100 19450 9110
rect 20410 9130 20450 9140
rect 20410 9110 20420 9130
rect 20440 9110 20450 9130
rect 20410 9100 20450 9110
rect 21410 9130 21450 9140
rect 21410 9110 21420 9130
rect 21440 9110 21450 9130
rect 21410 9100 21450 9110
rect -1140 8440 -1100 8450
rect -1140 8420 -1130 8440
rect -1110 8420 -1100 8440
rect -1140 8410 -1100 8420
rect 21980 8440 22020 8450
rect 21980 8420 21990 8440
rect 22010 8420 22020 8440
rect 21980 8410 22020 8420
rect -1140 7440 -1100 7450
rect -1140 7420 -1130 7440
rect -1110 7420 -1100 7440
rect -1140 7410 -1100 7420
rect 21980 7440 22020 7450
rect 21980 7420 21990 7440
rect 22010 7420 22020 7440
rect 21980 7410 22020 7420
rect -1140 6440 -1100 6450
rect -1140 6420 -1130 6440
rect -1110 6420 -1100 6440
rect -1140 6410 -1100 6420
rect 21980 6440 22020 6450
rect 21980 6420 21990 6440
rect 22010 6420 22020 6440
rect 21980 6410 22020 6420
rect -1140 5440 -1100 5450
rect -1140 5420 -1130 5440
rect -1110 5420 -1100 5440
rect -1140 5410 -1100 5420
rect 21980 5440 22020 5450
rect 21980 5420 21990 5440
rect 22010 5420 22020 5440
rect 21980 5410 22020 5420
rect -1140 4440 -1100 4450
rect -1140 4420 -1130 4440
rect -1110 4420 -1100 4440
rect -1140 4410 -1100 4420
rect 21980 4440 22020 4450
rect 21980 4420 21990 4440
rect 22010 4420 22020 4440
rect 21980 4410 22020 4420
rect -1140 3440 -1100 3450
rect -1140 3420 -1130 3440
rect -1110 3420 -1100 3440
rect -1140 3410 -1100 3420
rect 21980 3440 22020 3450
rect 21980 3420 21990 3440
rect 22010 3420 22020 3440
rect 21980 3410 22020 3420
rect -1140 2440 -1100 2450
rect -1140 2420 -1130 2440
rect -1110 2420 -1100 2440
rect -1140 2410 -1100 2420
rect 21980 2440 22020 2450
rect 21980 2420 21990 2440
rect 22010 2420 22020 2440
rect 21980 2410 22020 2420
rect -1140 1440 -1100 1450
rect -1140 1420 -1130 1440
rect -1110 1420 -1100 1440
rect -1140 1410 -1100 1420
rect 21980 1440 22020 1450
rect 21980 1420 21990 1440
rect 22010 1420 22020 1440
rect 21980 1410 22020 1420
rect -1140 440 -1100 450
rect -1140 420 -1130 440
rect -1110 420 -1100 440
rect -1140 410 -1100 420
rect 21980 440 22020 450
rect 21980 420 21990 440
rect 22010 420 22020 440
rect 21980 410 22020 420
rect -1140 -560 -1100 -550
rect -1140 -580 -1130 -560
rect -1110 -580 -1100 -560
rect -1140 -590 -1100 -580
rect 21980 -560 22020 -550
rect 21980 -580 21990 -560
rect 22010 -580 22020 -560
rect 21980 -590 22020 -580
rect 1190 -1920 1290 -910
rect 3350 -1620 3450 -910
rect 3510 -2520 3610 -910
rect 5670 -2820 5770 -910
rect 5830 -2520 5930 -910
rect 7990 -2820 8090 -910
rect 8150 -1920 8250 -910
rect 10310 -1620 10410 -910
rect 10470 -2820 10570 -910
rect 12630 -2520 12730 -910
rect 12790 -1620 12890 -910
rect 14950 -1920 15050 -910
rect 15110 -1620 15210 -910
rect 17270 -1920 17370 -910
rect 17430 -2820 17530 -910
rect 19590 -2520 19690 -910
<< via4 >>
rect -580 9110 -560 9130
rect 420 9110 440 9130
rect 1420 9110 1440 9130
rect 2420 9110 2440 9130
rect 3420 9110 3440 9130
rect 4420 9110 4440 9130
rect 5420 9110 5440 9130
rect 6420 9110 6440 9130
rect 7420 9110 7440 9130
rect 8420 9110 8440 9130
rect 9420 9110 9440 9130
rect 10420 9110 10440 9130
rect 11420 9110 11440 9130
rect 12420 9110 12440 9130
rect 13420 9110 13440 9130
rect 14420 9110 14440 9130
rect 15420 9110 15440 9130
rect 16420 9110 16440 9130
rect 17420 9110 17440 9130
rect 18420 9110 18440 9130
rect 19420 9110 19440 9130
rect 20420 9110 20440 9130
rect 21420 9110 21440 9130
rect -1130 8420 -1110 8440
rect 21990 8420 22010 8440
rect -1130 7420 -1110 7440
rect 21990 7420 22010 7440
rect -1130 6420 -1110 6440
rect 21990 6420 22010 6440
rect -1130 5420 -1110 5440
rect 21990 5420 22010 5440
rect -1130 4420 -1110 4440
rect 21990 4420 22010 4440
rect -1130 3420 -1110 3440
rect 21990 3420 22010 3440
rect -1130 2420 -1110 2440
rect 21990 2420 22010 2440
rect -1130 1420 -1110 1440
rect 21990 1420 22010 1440
rect -1130 420 -1110 440
rect 21990 420 22010 440
rect -1130 -580 -1110 -560
rect 21990 -580 22010 -560
rect 1190 -910 1290 -810
rect 3350 -910 3450 -810
rect 3350 -1720 3450 -1620
rect 3510 -910 3610 -810
rect 1190 -2020 1290 -1920
rect 3510 -2620 3610 -2520
rect 5670 -910 5770 -810
rect 5830 -910 5930 -810
rect 5830 -2620 5930 -2520
rect 7990 -910 8090 -810
rect 5670 -2920 5770 -2820
rect 8150 -910 8250 -810
rect 10310 -910 10410 -810
rect 10310 -1720 10410 -1620
rect 10470 -910 10570 -810
rect 8150 -2020 8250 -1920
rect 7990 -2920 8090 -2820
rect 12630 -910 12730 -810
rect 12790 -910 12890 -810
rect 12790 -1720 12890 -1620
rect 14950 -910 15050 -810
rect 15110 -910 15210 -810
rect 15110 -1720 15210 -1620
rect 17270 -910 17370 -810
rect 14950 -2020 15050 -1920
rect 17270 -2020 17370 -1920
rect 17430 -910 17530 -810
rect 12630 -2620 12730 -2520
rect 10470 -2920 10570 -2820
rect 19590 -910 19690 -810
rect 19590 -2620 19690 -2520
rect 17430 -2920 17530 -2820
<< metal5 >>
rect -1270 9170 22150 9270
rect -1270 -1170 -1170 9170
rect -1070 8970 21950 9070
rect -1070 7030 970 8970
rect 1350 7030 3290 8970
rect 3670 7030 5610 8970
rect 5990 7030 7930 8970
rect 8310 7030 10250 8970
rect 10630 7030 12570 8970
rect 12950 7030 14890 8970
rect 15270 7030 17210 8970
rect 17590 7030 19530 8970
rect 19910 7030 21950 8970
rect -1070 6970 -970 7030
rect 21850 6970 21950 7030
rect -1070 5030 970 6970
rect 1190 5030 3290 6970
rect -1070 4970 -970 5030
rect -1070 3030 970 4970
rect -1070 2970 -970 3030
rect 1190 2970 1290 5030
rect 3350 4970 3450 6970
rect 1350 3030 3450 4970
rect -1070 1030 970 2970
rect 1190 1030 3290 2970
rect -1070 970 -970 1030
rect -1070 -970 970 970
rect 1190 -810 1290 1030
rect 1350 -970 3290 970
rect 3350 -810 3450 3030
rect 3510 5030 5610 6970
rect 3510 2970 3610 5030
rect 5670 4970 5770 6970
rect 3670 3030 5770 4970
rect 3510 1030 5610 2970
rect 3510 -810 3610 1030
rect 3670 -970 5610 970
rect 5670 -810 5770 3030
rect 5830 5030 7930 6970
rect 5830 2970 5930 5030
rect 7990 4970 8090 6970
rect 5990 3030 8090 4970
rect 5830 1030 7930 2970
rect 5830 -810 5930 1030
rect 5990 -970 7930 970
rect 7990 -810 8090 3030
rect 8150 5030 10250 6970
rect 8150 2970 8250 5030
rect 10310 4970 10410 6970
rect 8310 3030 10410 4970
rect 8150 1030 10250 2970
rect 8150 -810 8250 1030
rect 8310 -970 10250 970
rect 10310 -810 10410 3030
rect 10470 4970 10570 6970
rect 10630 5030 12730 6970
rect 10470 3030 12570 4970
rect 10470 -810 10570 3030
rect 12630 2970 12730 5030
rect 10630 1030 12730 2970
rect 10630 -970 12570 970
rect 12630 -810 12730 1030
rect 12790 4970 12890 6970
rect 12950 5030 15050 6970
rect 12790 3030 14890 4970
rect 12790 -810 12890 3030
rect 14950 2970 15050 5030
rect 12950 1030 15050 2970
rect 12950 -970 14890 970
rect 14950 -810 15050 1030
rect 15110 4970 15210 6970
rect 15270 5030 17370 6970
rect 15110 3030 17210 4970
rect 15110 -810 15210 3030
rect 17270 2970 17370 5030
rect 15270 1030 17370 2970
rect 15270 -970 17210 970
rect 17270 -810 17370 1030
rect 17430 4970 17530 6970
rect 17590 5030 19690 6970
rect 19910 5030 21950 6970
rect 17430 3030 19530 4970
rect 17430 -810 17530 3030
rect 19590 2970 19690 5030
rect 21850 4970 21950 5030
rect 19910 3030 21950 4970
rect 21850 2970 21950 3030
rect 17590 1030 19690 2970
rect 19910 1030 21950 2970
rect 17590 -970 19530 970
rect 19590 -810 19690 1030
rect 21850 970 21950 1030
rect 19910 -970 21950 970
rect -1070 -1070 21950 -970
rect 22050 -1170 22150 9170
rect -1270 -1270 22150 -1170
rect -1270 -2170 -970 -1270
rect 1090 -1620 19790 -1570
rect 1090 -1720 3350 -1620
rect 3450 -1720 10310 -1620
rect 10410 -1720 12790 -1620
rect 12890 -1720 15110 -1620
rect 15210 -1720 19790 -1620
rect 1090 -1770 19790 -1720
rect 1090 -1920 19790 -1870
rect 1090 -2020 1190 -1920
rect 1290 -2020 8150 -1920
rect 8250 -2020 14950 -1920
rect 15050 -2020 17270 -1920
rect 17370 -2020 19790 -1920
rect 1090 -2070 19790 -2020
rect 21850 -2170 22150 -1270
rect -1270 -2370 22150 -2170
rect -1270 -3270 -970 -2370
rect 1090 -2520 19790 -2470
rect 1090 -2620 3510 -2520
rect 3610 -2620 5830 -2520
rect 5930 -2620 12630 -2520
rect 12730 -2620 19590 -2520
rect 19690 -2620 19790 -2520
rect 1090 -2670 19790 -2620
rect 1090 -2820 19790 -2770
rect 1090 -2920 5670 -2820
rect 5770 -2920 7990 -2820
rect 8090 -2920 10470 -2820
rect 10570 -2920 17430 -2820
rect 17530 -2920 19790 -2820
rect 1090 -2970 19790 -2920
rect 21850 -3270 22150 -2370
rect -1270 -3470 22150 -3270
<< via5 >>
rect -1170 9130 22050 9170
rect -1170 9110 -580 9130
rect -580 9110 -560 9130
rect -560 9110 420 9130
rect 420 9110 440 9130
rect 440 9110 1420 9130
rect 1420 9110 1440 9130
rect 1440 9110 2420 9130
rect 2420 9110 2440 9130
rect 2440 9110 3420 9130
rect 3420 9110 3440 9130
rect 3440 9110 4420 9130
rect 4420 9110 4440 9130
rect 4440 9110 5420 9130
rect 5420 9110 5440 9130
rect 5440 9110 6420 9130
rect 6420 9110 6440 9130
rect 6440 9110 7420 9130
rect 7420 9110 7440 9130
rect 7440 9110 8420 9130
rect 8420 9110 8440 9130
rect 8440 9110 9420 9130
rect 9420 9110 9440 9130
rect 9440 9110 10420 9130
rect 10420 9110 10440 9130
rect 10440 9110 11420 9130
rect 11420 9110 11440 9130
rect 11440 9110 12420 9130
rect 12420 9110 12440 9130
rect 12440 9110 13420 9130
rect 13420 9110 13440 9130
rect 13440 9110 14420 9130
rect 14420 9110 14440 9130
rect 14440 9110 15420 9130
rect 15420 9110 15440 9130
rect 15440 9110 16420 9130
rect 16420 9110 16440 9130
rect 16440 9110 17420 9130
rect 17420 9110 17440 9130
rect 17440 9110 18420 9130
rect 18420 9110 18440 9130
rect 18440 9110 19420 9130
rect 19420 9110 19440 9130
rect 19440 9110 20420 9130
rect 20420 9110 20440 9130
rect 20440 9110 21420 9130
rect 21420 9110 21440 9130
rect 21440 9110 22050 9130
rect -1170 9070 22050 9110
rect -1170 8440 -1070 9070
rect -1170 8420 -1130 8440
rect -1130 8420 -1110 8440
rect -1110 8420 -1070 8440
rect -1170 7440 -1070 8420
rect -1170 7420 -1130 7440
rect -1130 7420 -1110 7440
rect -1110 7420 -1070 7440
rect -1170 6440 -1070 7420
rect 21950 8440 22050 9070
rect 21950 8420 21990 8440
rect 21990 8420 22010 8440
rect 22010 8420 22050 8440
rect 21950 7440 22050 8420
rect 21950 7420 21990 7440
rect 21990 7420 22010 7440
rect 22010 7420 22050 7440
rect -1170 6420 -1130 6440
rect -1130 6420 -1110 6440
rect -1110 6420 -1070 6440
rect -1170 5440 -1070 6420
rect -1170 5420 -1130 5440
rect -1130 5420 -1110 5440
rect -1110 5420 -1070 5440
rect -1170 4440 -1070 5420
rect -1170 4420 -1130 4440
rect -1130 4420 -1110 4440
rect -1110 4420 -1070 4440
rect -1170 3440 -1070 4420
rect -1170 3420 -1130 3440
rect -1130 3420 -1110 3440
rect -1110 3420 -1070 3440
rect -1170 2440 -1070 3420
rect -1170 2420 -1130 2440
rect -1130 2420 -1110 2440
rect -1110 2420 -1070 2440
rect -1170 1440 -1070 2420
rect -1170 1420 -1130 1440
rect -1130 1420 -1110 1440
rect -1110 1420 -1070 1440
rect -1170 440 -1070 1420
rect -1170 420 -1130 440
rect -1130 420 -1110 440
rect -1110 420 -1070 440
rect -1170 -560 -1070 420
rect -1170 -580 -1130 -560
rect -1130 -580 -1110 -560
rect -1110 -580 -1070 -560
rect -1170 -1070 -1070 -580
rect 21950 6440 22050 7420
rect 21950 6420 21990 6440
rect 21990 6420 22010 6440
rect 22010 6420 22050 6440
rect 21950 5440 22050 6420
rect 21950 5420 21990 5440
rect 21990 5420 22010 5440
rect 22010 5420 22050 5440
rect 21950 4440 22050 5420
rect 21950 4420 21990 4440
rect 21990 4420 22010 4440
rect 22010 4420 22050 4440
rect 21950 3440 22050 4420
rect 21950 3420 21990 3440
rect 21990 3420 22010 3440
rect 22010 3420 22050 3440
rect 21950 2440 22050 3420
rect 21950 2420 21990 2440
rect 21990 2420 22010 2440
rect 22010 2420 22050 2440
rect 21950 1440 22050 2420
rect 21950 1420 21990 1440
rect 21990 1420 22010 1440
rect 22010 1420 22050 1440
rect 21950 440 22050 1420
rect 21950 420 21990 440
rect 21990 420 22010 440
rect 22010 420 22050 440
rect 21950 -560 22050 420
rect 21950 -580 21990 -560
rect 21990 -580 22010 -560
rect 22010 -580 22050 -560
rect 21950 -1070 22050 -580
rect -1170 -1170 22050 -1070
<< mimcap >>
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
rect 17650 8890 19470 8910
rect 17650 7110 17670 8890
rect 19450 7110 19470 8890
rect 17650 7090 19470 7110
rect 19970 8890 21790 8910
rect 19970 7110 19990 8890
rect 21770 7110 21790 8890
rect 19970 7090 21790 7110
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
rect 17650 6890 19470 6910
rect 17650 5110 17670 6890
rect 19450 5110 19470 6890
rect 17650 5090 19470 5110
rect 19970 6890 21790 6910
rect 19970 5110 19990 6890
rect 21770 5110 21790 6890
rect 19970 5090 21790 5110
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
rect 17650 4890 19470 4910
rect 17650 3110 17670 4890
rect 19450 3110 19470 4890
rect 17650 3090 19470 3110
rect 19970 4890 21790 4910
rect 19970 3110 19990 4890
rect 21770 3110 21790 4890
rect 19970 3090 21790 3110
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
rect 17650 2890 19470 2910
rect 17650 1110 17670 2890
rect 19450 1110 19470 2890
rect 17650 1090 19470 1110
rect 19970 2890 21790 2910
rect 19970 1110 19990 2890
rect 21770 1110 21790 2890
rect 19970 1090 21790 1110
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
rect 17650 890 19470 910
rect 17650 -890 17670 890
rect 19450 -890 19470 890
rect 17650 -910 19470 -890
rect 19970 890 21790 910
rect 19970 -890 19990 890
rect 21770 -890 21790 890
rect 19970 -910 21790 -890
<< mimcapcontact >>
rect -890 7110 890 8890
rect 1430 7110 3210 8890
rect 3750 7110 5530 8890
rect 6070 7110 7850 8890
rect 8390 7110 10170 8890
rect 10710 7110 12490 8890
rect 13030 7110 14810 8890
rect 15350 7110 17130 8890
rect 17670 7110 19450 8890
rect 19990 7110 21770 8890
rect -890 5110 890 6890
rect 1430 5110 3210 6890
rect 3750 5110 5530 6890
rect 6070 5110 7850 6890
rect 8390 5110 10170 6890
rect 10710 5110 12490 6890
rect 13030 5110 14810 6890
rect 15350 5110 17130 6890
rect 17670 5110 19450 6890
rect 19990 5110 21770 6890
rect -890 3110 890 4890
rect 1430 3110 3210 4890
rect 3750 3110 5530 4890
rect 6070 3110 7850 4890
rect 8390 3110 10170 4890
rect 10710 3110 12490 4890
rect 13030 3110 14810 4890
rect 15350 3110 17130 4890
rect 17670 3110 19450 4890
rect 19990 3110 21770 4890
rect -890 1110 890 2890
rect 1430 1110 3210 2890
rect 3750 1110 5530 2890
rect 6070 1110 7850 2890
rect 8390 1110 10170 2890
rect 10710 1110 12490 2890
rect 13030 1110 14810 2890
rect 15350 1110 17130 2890
rect 17670 1110 19450 2890
rect 19990 1110 21770 2890
rect -890 -890 890 890
rect 1430 -890 3210 890
rect 3750 -890 5530 890
rect 6070 -890 7850 890
rect 8390 -890 10170 890
rect 10710 -890 12490 890
rect 13030 -890 14810 890
rect 15350 -890 17130 890
rect 17670 -890 19450 890
rect 19990 -890 21770 890
<< metal6 >>
rect -1270 11970 22150 12270
rect -1270 10770 -970 11970
rect 1090 11470 5180 11770
rect 5380 11470 7500 11770
rect 7700 11470 12140 11770
rect 12340 11470 19100 11770
rect 19300 11470 19790 11770
rect 1090 10970 3900 11270
rect 4100 10970 6220 11270
rect 6420 10970 10860 11270
rect 11060 10970 17820 11270
rect 18020 10970 19790 11270
rect 21850 10770 22150 11970
rect -1270 10470 22150 10770
rect -1270 9270 -970 10470
rect 1090 9970 1580 10270
rect 1780 9970 8540 10270
rect 8740 9970 13180 10270
rect 13380 9970 15500 10270
rect 15700 9970 19790 10270
rect 1090 9470 2860 9770
rect 3060 9470 9820 9770
rect 10020 9470 14460 9770
rect 14660 9470 16780 9770
rect 16980 9470 19790 9770
rect 21850 9270 22150 10470
rect -1270 9170 22150 9270
rect -1270 -1170 -1170 9170
rect -1070 8970 21950 9070
rect -1070 8890 890 8970
rect -1070 7110 -890 8890
rect 1430 8890 3210 8970
rect 3750 8890 5530 8970
rect 6070 8890 7850 8970
rect 8390 8890 10170 8970
rect 10710 8890 12490 8970
rect 13030 8890 14810 8970
rect 15350 8890 17130 8970
rect 17670 8890 19450 8970
rect 19990 8890 21950 8970
rect 21770 7110 21950 8890
rect -1070 6890 -970 7110
rect 21850 6890 21950 7110
rect -1070 5110 -890 6890
rect 21770 5110 21950 6890
rect -1070 4890 -970 5110
rect 21850 4890 21950 5110
rect -1070 3110 -890 4890
rect 21770 3110 21950 4890
rect -1070 2890 -970 3110
rect 21850 2890 21950 3110
rect -1070 1110 -890 2890
rect 21770 1110 21950 2890
rect -1070 890 -970 1110
rect 21850 890 21950 1110
rect -1070 -890 -890 890
rect -1070 -970 890 -890
rect 1430 -970 3210 -890
rect 3750 -970 5530 -890
rect 6070 -970 7850 -890
rect 8390 -970 10170 -890
rect 10710 -970 12490 -890
rect 13030 -970 14810 -890
rect 15350 -970 17130 -890
rect 17670 -970 19450 -890
rect 21770 -890 21950 890
rect 19990 -970 21950 -890
rect -1070 -1070 21950 -970
rect 22050 -1170 22150 9170
rect -1270 -1270 22150 -1170
<< via6 >>
rect 5180 11470 5380 11770
rect 7500 11470 7700 11770
rect 12140 11470 12340 11770
rect 19100 11470 19300 11770
rect 3900 10970 4100 11270
rect 6220 10970 6420 11270
rect 10860 10970 11060 11270
rect 17820 10970 18020 11270
rect 1580 9970 1780 10270
rect 8540 9970 8740 10270
rect 13180 9970 13380 10270
rect 15500 9970 15700 10270
rect 2860 9470 3060 9770
rect 9820 9470 10020 9770
rect 14460 9470 14660 9770
rect 16780 9470 16980 9770
rect 1580 5190 1780 6810
rect 3900 5190 4100 6810
rect 6220 5190 6420 6810
rect 8540 5190 8740 6810
rect 10860 5190 11060 6810
rect 13180 5190 13380 6810
rect 15500 5190 15700 6810
rect 17820 5190 18020 6810
rect 2860 3190 3060 4810
rect 5180 3190 5380 4810
rect 7500 3190 7700 4810
rect 9820 3190 10020 4810
rect 12140 3190 12340 4810
rect 14460 3190 14660 4810
rect 16780 3190 16980 4810
rect 19100 3190 19300 4810
rect 1580 1190 1780 2810
rect 3900 1190 4100 2810
rect 6220 1190 6420 2810
rect 8540 1190 8740 2810
rect 10860 1190 11060 2810
rect 13180 1190 13380 2810
rect 15500 1190 15700 2810
rect 17820 1190 18020 2810
<< metal7 >>
rect 1580 6810 1780 9970
rect 1580 2810 1780 5190
rect 2860 4810 3060 9470
rect 3900 6810 4100 10970
rect 3900 2810 4100 5190
rect 5180 4810 5380 11470
rect 6220 6810 6420 10970
rect 6220 2810 6420 5190
rect 7500 4810 7700 11470
rect 8540 6810 8740 9970
rect 8540 2810 8740 5190
rect 9820 4810 10020 9470
rect 10860 6810 11060 10970
rect 10860 2810 11060 5190
rect 12140 4810 12340 11470
rect 13180 6810 13380 9970
rect 13180 2810 13380 5190
rect 14460 4810 14660 9470
rect 15500 6810 15700 9970
rect 15500 2810 15700 5190
rect 16780 4810 16980 9470
rect 17820 6810 18020 10970
rect 17820 2810 18020 5190
rect 19100 4810 19300 11470
<< labels >>
rlabel metal5 1190 -1670 1190 -1670 0 bp
port 1 nsew
rlabel metal6 1190 9620 1190 9620 0 tp
port 2 nsew
rlabel metal6 1190 10120 1190 10120 0 gp
port 3 nsew
rlabel metal5 1190 -1970 1190 -1970 0 op
port 4 nsew
rlabel metal5 1190 -2870 1190 -2870 0 bn
port 5 nsew
rlabel metal6 1190 11620 1190 11620 0 tn
port 6 nsew
rlabel metal6 1190 11120 1190 11120 0 gn
port 7 nsew
rlabel metal5 1190 -2570 1190 -2570 0 on
port 8 nsew
rlabel metal5 -1220 -1220 -1220 -1220 0 vss
port 9 nsew
<< properties >>
string generator layout/caps1.tcl through layout/caps.tcl with sg13g2::cap_cmim_draw
<< end >>
