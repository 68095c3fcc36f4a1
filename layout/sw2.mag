magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798144851
<< checkpaint >>
rect -8943 197626 8943 203374
rect 191057 197626 208943 203374
rect -2340 4340 2740 4500
rect -2440 4180 2740 4340
rect -2900 4020 8900 4180
rect -8900 3400 8900 4020
rect -9380 1040 9380 3400
rect 191057 2274 195343 2874
rect 198457 2274 203343 2874
rect 204657 2274 208943 2874
rect 191057 2174 196281 2274
rect 197019 2174 203343 2274
rect 203719 2174 208943 2274
rect -9400 -5280 9400 1040
rect 191057 -2174 208943 2174
rect 191057 -2274 196281 -2174
rect 197019 -2274 203343 -2174
rect 203719 -2274 208943 -2174
rect 191057 -2874 195343 -2274
rect 198457 -2874 203343 -2274
rect 204657 -2874 208943 -2274
<< nwell >>
rect -7380 -520 -6400 1400
rect 360 -520 1720 1400
rect 6400 -520 7380 1400
<< nmos >>
rect -5813 -300 -5787 100
rect -5213 -300 -5187 -100
rect -4613 -300 -4587 -100
rect -4013 -300 -3987 -100
rect -3413 -300 -3387 -200
rect -2813 -300 -2787 -100
rect -2213 -300 -2187 -200
rect -913 -300 -887 100
rect -313 -300 -287 100
rect 2187 -300 2213 -200
rect 2787 -300 2813 -100
rect 3387 -300 3413 -200
rect 3987 -300 4013 -100
rect 4587 -300 4613 -100
rect 5187 -300 5213 -100
rect 5787 -300 5813 100
<< pmos >>
rect -6813 -300 -6787 1300
rect 587 -300 613 1300
rect 1187 -300 1213 1300
rect 6787 -300 6813 1300
<< ndiff >>
rect -5881 86 -5813 100
rect -5881 -286 -5867 86
rect -5835 -286 -5813 86
rect -5881 -300 -5813 -286
rect -5787 86 -5719 100
rect -5787 -286 -5765 86
rect -5733 -286 -5719 86
rect -981 86 -913 100
rect -5787 -300 -5719 -286
rect -5281 -114 -5213 -100
rect -5281 -286 -5267 -114
rect -5235 -286 -5213 -114
rect -5281 -300 -5213 -286
rect -5187 -114 -5119 -100
rect -5187 -286 -5165 -114
rect -5133 -286 -5119 -114
rect -5187 -300 -5119 -286
rect -4681 -114 -4613 -100
rect -4681 -286 -4667 -114
rect -4635 -286 -4613 -114
rect -4681 -300 -4613 -286
rect -4587 -114 -4519 -100
rect -4587 -286 -4565 -114
rect -4533 -286 -4519 -114
rect -4587 -300 -4519 -286
rect -4081 -114 -4013 -100
rect -4081 -286 -4067 -114
rect -4035 -286 -4013 -114
rect -4081 -300 -4013 -286
rect -3987 -114 -3919 -100
rect -3987 -286 -3965 -114
rect -3933 -286 -3919 -114
rect -2881 -114 -2813 -100
rect -3987 -300 -3919 -286
rect -3481 -214 -3413 -200
rect -3481 -286 -3467 -214
rect -3435 -286 -3413 -214
rect -3481 -300 -3413 -286
rect -3387 -214 -3319 -200
rect -3387 -286 -3365 -214
rect -3333 -286 -3319 -214
rect -3387 -300 -3319 -286
rect -2881 -286 -2867 -114
rect -2835 -286 -2813 -114
rect -2881 -300 -2813 -286
rect -2787 -114 -2719 -100
rect -2787 -286 -2765 -114
rect -2733 -286 -2719 -114
rect -2787 -300 -2719 -286
rect -2281 -214 -2213 -200
rect -2281 -286 -2267 -214
rect -2235 -286 -2213 -214
rect -2281 -300 -2213 -286
rect -2187 -214 -2119 -200
rect -2187 -286 -2165 -214
rect -2133 -286 -2119 -214
rect -2187 -300 -2119 -286
rect -981 -286 -967 86
rect -935 -286 -913 86
rect -981 -300 -913 -286
rect -887 86 -819 100
rect -887 -286 -865 86
rect -833 -286 -819 86
rect -887 -300 -819 -286
rect -381 86 -313 100
rect -381 -286 -367 86
rect -335 -286 -313 86
rect -381 -300 -313 -286
rect -287 86 -219 100
rect -287 -286 -265 86
rect -233 -286 -219 86
rect -287 -300 -219 -286
rect 5719 86 5787 100
rect 2719 -114 2787 -100
rect 2119 -214 2187 -200
rect 2119 -286 2133 -214
rect 2165 -286 2187 -214
rect 2119 -300 2187 -286
rect 2213 -214 2281 -200
rect 2213 -286 2235 -214
rect 2267 -286 2281 -214
rect 2213 -300 2281 -286
rect 2719 -286 2733 -114
rect 2765 -286 2787 -114
rect 2719 -300 2787 -286
rect 2813 -114 2881 -100
rect 2813 -286 2835 -114
rect 2867 -286 2881 -114
rect 3919 -114 3987 -100
rect 2813 -300 2881 -286
rect 3319 -214 3387 -200
rect 3319 -286 3333 -214
rect 3365 -286 3387 -214
rect 3319 -300 3387 -286
rect 3413 -214 3481 -200
rect 3413 -286 3435 -214
rect 3467 -286 3481 -214
rect 3413 -300 3481 -286
rect 3919 -286 3933 -114
rect 3965 -286 3987 -114
rect 3919 -300 3987 -286
rect 4013 -114 4081 -100
rect 4013 -286 4035 -114
rect 4067 -286 4081 -114
rect 4013 -300 4081 -286
rect 4519 -114 4587 -100
rect 4519 -286 4533 -114
rect 4565 -286 4587 -114
rect 4519 -300 4587 -286
rect 4613 -114 4681 -100
rect 4613 -286 4635 -114
rect 4667 -286 4681 -114
rect 4613 -300 4681 -286
rect 5119 -114 5187 -100
rect 5119 -286 5133 -114
rect 5165 -286 5187 -114
rect 5119 -300 5187 -286
rect 5213 -114 5281 -100
rect 5213 -286 5235 -114
rect 5267 -286 5281 -114
rect 5213 -300 5281 -286
rect 5719 -286 5733 86
rect 5765 -286 5787 86
rect 5719 -300 5787 -286
rect 5813 86 5881 100
rect 5813 -286 5835 86
rect 5867 -286 5881 86
rect 5813 -300 5881 -286
<< pdiff >>
rect -6881 1286 -6813 1300
rect -6881 -286 -6867 1286
rect -6835 -286 -6813 1286
rect -6881 -300 -6813 -286
rect -6787 1286 -6719 1300
rect -6787 -286 -6765 1286
rect -6733 -286 -6719 1286
rect 519 1286 587 1300
rect -6787 -300 -6719 -286
rect 519 -286 533 1286
rect 565 -286 587 1286
rect 519 -300 587 -286
rect 613 1286 681 1300
rect 613 -286 635 1286
rect 667 -286 681 1286
rect 613 -300 681 -286
rect 1119 1286 1187 1300
rect 1119 -286 1133 1286
rect 1165 -286 1187 1286
rect 1119 -300 1187 -286
rect 1213 1286 1281 1300
rect 1213 -286 1235 1286
rect 1267 -286 1281 1286
rect 6719 1286 6787 1300
rect 1213 -300 1281 -286
rect 6719 -286 6733 1286
rect 6765 -286 6787 1286
rect 6719 -300 6787 -286
rect 6813 1286 6881 1300
rect 6813 -286 6835 1286
rect 6867 -286 6881 1286
rect 6813 -300 6881 -286
<< ndiffc >>
rect -5867 -286 -5835 86
rect -5765 -286 -5733 86
rect -5267 -286 -5235 -114
rect -5165 -286 -5133 -114
rect -4667 -286 -4635 -114
rect -4565 -286 -4533 -114
rect -4067 -286 -4035 -114
rect -3965 -286 -3933 -114
rect -3467 -286 -3435 -214
rect -3365 -286 -3333 -214
rect -2867 -286 -2835 -114
rect -2765 -286 -2733 -114
rect -2267 -286 -2235 -214
rect -2165 -286 -2133 -214
rect -967 -286 -935 86
rect -865 -286 -833 86
rect -367 -286 -335 86
rect -265 -286 -233 86
rect 2133 -286 2165 -214
rect 2235 -286 2267 -214
rect 2733 -286 2765 -114
rect 2835 -286 2867 -114
rect 3333 -286 3365 -214
rect 3435 -286 3467 -214
rect 3933 -286 3965 -114
rect 4035 -286 4067 -114
rect 4533 -286 4565 -114
rect 4635 -286 4667 -114
rect 5133 -286 5165 -114
rect 5235 -286 5267 -114
rect 5733 -286 5765 86
rect 5835 -286 5867 86
<< pdiffc >>
rect -6867 -286 -6835 1286
rect -6765 -286 -6733 1286
rect 533 -286 565 1286
rect 635 -286 667 1286
rect 1133 -286 1165 1286
rect 1235 -286 1267 1286
rect 6733 -286 6765 1286
rect 6835 -286 6867 1286
<< psubdiff >>
rect -6214 -670 6214 -656
rect -6214 -730 -6200 -670
rect 6200 -730 6214 -670
rect -6214 -744 6214 -730
<< nsubdiff >>
rect -7204 1200 -7116 1214
rect -7204 -200 -7190 1200
rect -7130 -200 -7116 1200
rect -7204 -214 -7116 -200
rect 1516 1200 1604 1214
rect 1516 -200 1530 1200
rect 1590 -200 1604 1200
rect 1516 -214 1604 -200
rect 7116 1200 7204 1214
rect 7116 -200 7130 1200
rect 7190 -200 7204 1200
rect 7116 -214 7204 -200
<< psubdiffcont >>
rect -6200 -730 6200 -670
<< nsubdiffcont >>
rect -7190 -200 -7130 1200
rect 1530 -200 1590 1200
rect 7130 -200 7190 1200
<< poly >>
rect -6830 1360 -6770 1374
rect -6830 1328 -6816 1360
rect -6784 1328 -6770 1360
rect -6830 1314 -6770 1328
rect 570 1360 630 1374
rect 570 1328 584 1360
rect 616 1328 630 1360
rect 570 1314 630 1328
rect 1170 1360 1230 1374
rect 1170 1328 1184 1360
rect 1216 1328 1230 1360
rect 1170 1314 1230 1328
rect 6770 1360 6830 1374
rect 6770 1328 6784 1360
rect 6816 1328 6830 1360
rect 6770 1314 6830 1328
rect -6813 1300 -6787 1314
rect 587 1300 613 1314
rect 1187 1300 1213 1314
rect 6787 1300 6813 1314
rect -5830 160 -5770 174
rect -5830 128 -5816 160
rect -5784 128 -5770 160
rect -5830 114 -5770 128
rect -930 160 -870 174
rect -930 128 -916 160
rect -884 128 -870 160
rect -930 114 -870 128
rect -330 160 -270 174
rect -330 128 -316 160
rect -284 128 -270 160
rect -330 114 -270 128
rect -5813 100 -5787 114
rect -913 100 -887 114
rect -313 100 -287 114
rect -5230 -40 -5170 -26
rect -5230 -72 -5216 -40
rect -5184 -72 -5170 -40
rect -5230 -86 -5170 -72
rect -4630 -40 -4570 -26
rect -4630 -72 -4616 -40
rect -4584 -72 -4570 -40
rect -4630 -86 -4570 -72
rect -4030 -40 -3970 -26
rect -4030 -72 -4016 -40
rect -3984 -72 -3970 -40
rect -4030 -86 -3970 -72
rect -2830 -40 -2770 -26
rect -2830 -72 -2816 -40
rect -2784 -72 -2770 -40
rect -2830 -86 -2770 -72
rect -5213 -100 -5187 -86
rect -4613 -100 -4587 -86
rect -4013 -100 -3987 -86
rect -2813 -100 -2787 -86
rect -3430 -140 -3370 -126
rect -3430 -172 -3416 -140
rect -3384 -172 -3370 -140
rect -3430 -186 -3370 -172
rect -3413 -200 -3387 -186
rect -2230 -140 -2170 -126
rect -2230 -172 -2216 -140
rect -2184 -172 -2170 -140
rect -2230 -186 -2170 -172
rect -2213 -200 -2187 -186
rect 5770 160 5830 174
rect 5770 128 5784 160
rect 5816 128 5830 160
rect 5770 114 5830 128
rect 5787 100 5813 114
rect 2770 -40 2830 -26
rect 2770 -72 2784 -40
rect 2816 -72 2830 -40
rect 2770 -86 2830 -72
rect 3970 -40 4030 -26
rect 3970 -72 3984 -40
rect 4016 -72 4030 -40
rect 3970 -86 4030 -72
rect 4570 -40 4630 -26
rect 4570 -72 4584 -40
rect 4616 -72 4630 -40
rect 4570 -86 4630 -72
rect 5170 -40 5230 -26
rect 5170 -72 5184 -40
rect 5216 -72 5230 -40
rect 5170 -86 5230 -72
rect 2787 -100 2813 -86
rect 3987 -100 4013 -86
rect 4587 -100 4613 -86
rect 5187 -100 5213 -86
rect 2170 -140 2230 -126
rect 2170 -172 2184 -140
rect 2216 -172 2230 -140
rect 2170 -186 2230 -172
rect 2187 -200 2213 -186
rect 3370 -140 3430 -126
rect 3370 -172 3384 -140
rect 3416 -172 3430 -140
rect 3370 -186 3430 -172
rect 3387 -200 3413 -186
rect -6813 -314 -6787 -300
rect -5813 -314 -5787 -300
rect -5213 -314 -5187 -300
rect -4613 -314 -4587 -300
rect -4013 -314 -3987 -300
rect -3413 -314 -3387 -300
rect -2813 -314 -2787 -300
rect -2213 -314 -2187 -300
rect -913 -314 -887 -300
rect -313 -314 -287 -300
rect 587 -314 613 -300
rect 1187 -314 1213 -300
rect 2187 -314 2213 -300
rect 2787 -314 2813 -300
rect 3387 -314 3413 -300
rect 3987 -314 4013 -300
rect 4587 -314 4613 -300
rect 5187 -314 5213 -300
rect 5787 -314 5813 -300
rect 6787 -314 6813 -300
rect -6830 -328 -6770 -314
rect -6830 -360 -6816 -328
rect -6784 -360 -6770 -328
rect -6830 -374 -6770 -360
rect -5830 -328 -5770 -314
rect -5830 -360 -5816 -328
rect -5784 -360 -5770 -328
rect -5830 -374 -5770 -360
rect -5230 -328 -5170 -314
rect -5230 -360 -5216 -328
rect -5184 -360 -5170 -328
rect -5230 -374 -5170 -360
rect -4630 -328 -4570 -314
rect -4630 -360 -4616 -328
rect -4584 -360 -4570 -328
rect -4630 -374 -4570 -360
rect -4030 -328 -3970 -314
rect -4030 -360 -4016 -328
rect -3984 -360 -3970 -328
rect -4030 -374 -3970 -360
rect -3430 -328 -3370 -314
rect -3430 -360 -3416 -328
rect -3384 -360 -3370 -328
rect -3430 -374 -3370 -360
rect -2830 -328 -2770 -314
rect -2830 -360 -2816 -328
rect -2784 -360 -2770 -328
rect -2830 -374 -2770 -360
rect -2230 -328 -2170 -314
rect -2230 -360 -2216 -328
rect -2184 -360 -2170 -328
rect -2230 -374 -2170 -360
rect -930 -328 -870 -314
rect -930 -360 -916 -328
rect -884 -360 -870 -328
rect -930 -374 -870 -360
rect -330 -328 -270 -314
rect -330 -360 -316 -328
rect -284 -360 -270 -328
rect -330 -374 -270 -360
rect 570 -328 630 -314
rect 570 -360 584 -328
rect 616 -360 630 -328
rect 570 -374 630 -360
rect 1170 -328 1230 -314
rect 1170 -360 1184 -328
rect 1216 -360 1230 -328
rect 1170 -374 1230 -360
rect 2170 -328 2230 -314
rect 2170 -360 2184 -328
rect 2216 -360 2230 -328
rect 2170 -374 2230 -360
rect 2770 -328 2830 -314
rect 2770 -360 2784 -328
rect 2816 -360 2830 -328
rect 2770 -374 2830 -360
rect 3370 -328 3430 -314
rect 3370 -360 3384 -328
rect 3416 -360 3430 -328
rect 3370 -374 3430 -360
rect 3970 -328 4030 -314
rect 3970 -360 3984 -328
rect 4016 -360 4030 -328
rect 3970 -374 4030 -360
rect 4570 -328 4630 -314
rect 4570 -360 4584 -328
rect 4616 -360 4630 -328
rect 4570 -374 4630 -360
rect 5170 -328 5230 -314
rect 5170 -360 5184 -328
rect 5216 -360 5230 -328
rect 5170 -374 5230 -360
rect 5770 -328 5830 -314
rect 5770 -360 5784 -328
rect 5816 -360 5830 -328
rect 5770 -374 5830 -360
rect 6770 -328 6830 -314
rect 6770 -360 6784 -328
rect 6816 -360 6830 -328
rect 6770 -374 6830 -360
<< polycont >>
rect -6816 1328 -6784 1360
rect 584 1328 616 1360
rect 1184 1328 1216 1360
rect 6784 1328 6816 1360
rect -5816 128 -5784 160
rect -916 128 -884 160
rect -316 128 -284 160
rect -5216 -72 -5184 -40
rect -4616 -72 -4584 -40
rect -4016 -72 -3984 -40
rect -2816 -72 -2784 -40
rect -3416 -172 -3384 -140
rect -2216 -172 -2184 -140
rect 5784 128 5816 160
rect 2784 -72 2816 -40
rect 3984 -72 4016 -40
rect 4584 -72 4616 -40
rect 5184 -72 5216 -40
rect 2184 -172 2216 -140
rect 3384 -172 3416 -140
rect -6816 -360 -6784 -328
rect -5816 -360 -5784 -328
rect -5216 -360 -5184 -328
rect -4616 -360 -4584 -328
rect -4016 -360 -3984 -328
rect -3416 -360 -3384 -328
rect -2816 -360 -2784 -328
rect -2216 -360 -2184 -328
rect -916 -360 -884 -328
rect -316 -360 -284 -328
rect 584 -360 616 -328
rect 1184 -360 1216 -328
rect 2184 -360 2216 -328
rect 2784 -360 2816 -328
rect 3384 -360 3416 -328
rect 3984 -360 4016 -328
rect 4584 -360 4616 -328
rect 5184 -360 5216 -328
rect 5784 -360 5816 -328
rect 6784 -360 6816 -328
<< metal1 >>
rect -6851 1360 -6749 1368
rect -6851 1328 -6816 1360
rect -6784 1328 -6749 1360
rect -6851 1327 -6749 1328
rect 549 1360 651 1368
rect 549 1328 584 1360
rect 616 1328 651 1360
rect 549 1327 651 1328
rect 1149 1360 1251 1368
rect 1149 1328 1184 1360
rect 1216 1328 1251 1360
rect 1149 1327 1251 1328
rect 6749 1360 6851 1368
rect 6749 1328 6784 1360
rect 6816 1328 6851 1360
rect 6749 1327 6851 1328
rect -6881 1285 -6867 1286
rect -6835 1285 -6821 1286
rect -7200 1200 -7120 1210
rect -7200 -200 -7190 1200
rect -7130 -200 -7120 1200
rect -7200 -210 -7180 -200
rect -7190 -220 -7180 -210
rect -7140 -210 -7120 -200
rect -7140 -220 -7130 -210
rect -7190 -230 -7130 -220
rect -6881 -285 -6871 1285
rect -6831 -285 -6821 1285
rect -6881 -286 -6867 -285
rect -6835 -286 -6821 -285
rect -6779 1285 -6765 1286
rect -6733 1285 -6719 1286
rect -6779 -285 -6769 1285
rect -6729 -285 -6719 1285
rect 519 1285 533 1286
rect 565 1285 579 1286
rect -5851 160 -5749 168
rect -5851 128 -5816 160
rect -5784 128 -5749 160
rect -5851 127 -5749 128
rect -951 160 -849 168
rect -951 128 -916 160
rect -884 128 -849 160
rect -951 127 -849 128
rect -351 160 -249 168
rect -351 128 -316 160
rect -284 128 -249 160
rect -351 127 -249 128
rect -6779 -286 -6765 -285
rect -6733 -286 -6719 -285
rect -5881 85 -5867 86
rect -5835 85 -5821 86
rect -5881 -285 -5871 85
rect -5831 -285 -5821 85
rect -5881 -286 -5867 -285
rect -5835 -286 -5821 -285
rect -5779 85 -5765 86
rect -5733 85 -5719 86
rect -5779 -285 -5769 85
rect -5729 -285 -5719 85
rect -981 85 -967 86
rect -935 85 -921 86
rect -5251 -40 -5149 -32
rect -5251 -72 -5216 -40
rect -5184 -72 -5149 -40
rect -5251 -73 -5149 -72
rect -4651 -40 -4549 -32
rect -4651 -72 -4616 -40
rect -4584 -72 -4549 -40
rect -4651 -73 -4549 -72
rect -4051 -40 -3949 -32
rect -4051 -72 -4016 -40
rect -3984 -72 -3949 -40
rect -4051 -73 -3949 -72
rect -2851 -40 -2749 -32
rect -2851 -72 -2816 -40
rect -2784 -72 -2749 -40
rect -2851 -73 -2749 -72
rect -5779 -286 -5765 -285
rect -5733 -286 -5719 -285
rect -5281 -115 -5267 -114
rect -5235 -115 -5221 -114
rect -5281 -285 -5271 -115
rect -5231 -285 -5221 -115
rect -5281 -286 -5267 -285
rect -5235 -286 -5221 -285
rect -5179 -115 -5165 -114
rect -5133 -115 -5119 -114
rect -5179 -285 -5169 -115
rect -5129 -285 -5119 -115
rect -5179 -286 -5165 -285
rect -5133 -286 -5119 -285
rect -4681 -115 -4667 -114
rect -4635 -115 -4621 -114
rect -4681 -285 -4671 -115
rect -4631 -285 -4621 -115
rect -4681 -286 -4667 -285
rect -4635 -286 -4621 -285
rect -4579 -115 -4565 -114
rect -4533 -115 -4519 -114
rect -4579 -285 -4569 -115
rect -4529 -285 -4519 -115
rect -4579 -286 -4565 -285
rect -4533 -286 -4519 -285
rect -4081 -115 -4067 -114
rect -4035 -115 -4021 -114
rect -4081 -285 -4071 -115
rect -4031 -285 -4021 -115
rect -4081 -286 -4067 -285
rect -4035 -286 -4021 -285
rect -3979 -115 -3965 -114
rect -3933 -115 -3919 -114
rect -3979 -285 -3969 -115
rect -3929 -285 -3919 -115
rect -2881 -115 -2867 -114
rect -2835 -115 -2821 -114
rect -3451 -140 -3349 -132
rect -3451 -172 -3416 -140
rect -3384 -172 -3349 -140
rect -3451 -173 -3349 -172
rect -3979 -286 -3965 -285
rect -3933 -286 -3919 -285
rect -3481 -215 -3467 -214
rect -3435 -215 -3421 -214
rect -3481 -285 -3471 -215
rect -3431 -285 -3421 -215
rect -3481 -286 -3467 -285
rect -3435 -286 -3421 -285
rect -3379 -215 -3365 -214
rect -3333 -215 -3319 -214
rect -3379 -285 -3369 -215
rect -3329 -285 -3319 -215
rect -3379 -286 -3365 -285
rect -3333 -286 -3319 -285
rect -2881 -285 -2871 -115
rect -2831 -285 -2821 -115
rect -2881 -286 -2867 -285
rect -2835 -286 -2821 -285
rect -2779 -115 -2765 -114
rect -2733 -115 -2719 -114
rect -2779 -285 -2769 -115
rect -2729 -285 -2719 -115
rect -2251 -140 -2149 -132
rect -2251 -172 -2216 -140
rect -2184 -172 -2149 -140
rect -2251 -173 -2149 -172
rect -2779 -286 -2765 -285
rect -2733 -286 -2719 -285
rect -2281 -215 -2267 -214
rect -2235 -215 -2221 -214
rect -2281 -285 -2271 -215
rect -2231 -285 -2221 -215
rect -2281 -286 -2267 -285
rect -2235 -286 -2221 -285
rect -2179 -215 -2165 -214
rect -2133 -215 -2119 -214
rect -2179 -285 -2169 -215
rect -2129 -285 -2119 -215
rect -2179 -286 -2165 -285
rect -2133 -286 -2119 -285
rect -981 -285 -971 85
rect -931 -285 -921 85
rect -981 -286 -967 -285
rect -935 -286 -921 -285
rect -879 85 -865 86
rect -833 85 -819 86
rect -879 -285 -869 85
rect -829 -285 -819 85
rect -879 -286 -865 -285
rect -833 -286 -819 -285
rect -381 85 -367 86
rect -335 85 -321 86
rect -381 -285 -371 85
rect -331 -285 -321 85
rect -381 -286 -367 -285
rect -335 -286 -321 -285
rect -279 85 -265 86
rect -233 85 -219 86
rect -279 -285 -269 85
rect -229 -285 -219 85
rect -279 -286 -265 -285
rect -233 -286 -219 -285
rect 519 -285 529 1285
rect 569 -285 579 1285
rect 519 -286 533 -285
rect 565 -286 579 -285
rect 621 1285 635 1286
rect 667 1285 681 1286
rect 621 -285 631 1285
rect 671 -285 681 1285
rect 621 -286 635 -285
rect 667 -286 681 -285
rect 1119 1285 1133 1286
rect 1165 1285 1179 1286
rect 1119 -285 1129 1285
rect 1169 -285 1179 1285
rect 1119 -286 1133 -285
rect 1165 -286 1179 -285
rect 1221 1285 1235 1286
rect 1267 1285 1281 1286
rect 1221 -285 1231 1285
rect 1271 -285 1281 1285
rect 6719 1285 6733 1286
rect 6765 1285 6779 1286
rect 1520 1200 1600 1210
rect 1520 -200 1530 1200
rect 1590 -200 1600 1200
rect 5749 160 5851 168
rect 5749 128 5784 160
rect 5816 128 5851 160
rect 5749 127 5851 128
rect 5719 85 5733 86
rect 5765 85 5779 86
rect 2749 -40 2851 -32
rect 2749 -72 2784 -40
rect 2816 -72 2851 -40
rect 2749 -73 2851 -72
rect 3949 -40 4051 -32
rect 3949 -72 3984 -40
rect 4016 -72 4051 -40
rect 3949 -73 4051 -72
rect 4549 -40 4651 -32
rect 4549 -72 4584 -40
rect 4616 -72 4651 -40
rect 4549 -73 4651 -72
rect 5149 -40 5251 -32
rect 5149 -72 5184 -40
rect 5216 -72 5251 -40
rect 5149 -73 5251 -72
rect 2719 -115 2733 -114
rect 2765 -115 2779 -114
rect 2149 -140 2251 -132
rect 2149 -172 2184 -140
rect 2216 -172 2251 -140
rect 2149 -173 2251 -172
rect 1520 -210 1540 -200
rect 1530 -220 1540 -210
rect 1580 -210 1600 -200
rect 1580 -220 1590 -210
rect 1530 -230 1590 -220
rect 2119 -215 2133 -214
rect 2165 -215 2179 -214
rect 1221 -286 1235 -285
rect 1267 -286 1281 -285
rect 2119 -285 2129 -215
rect 2169 -285 2179 -215
rect 2119 -286 2133 -285
rect 2165 -286 2179 -285
rect 2221 -215 2235 -214
rect 2267 -215 2281 -214
rect 2221 -285 2231 -215
rect 2271 -285 2281 -215
rect 2221 -286 2235 -285
rect 2267 -286 2281 -285
rect 2719 -285 2729 -115
rect 2769 -285 2779 -115
rect 2719 -286 2733 -285
rect 2765 -286 2779 -285
rect 2821 -115 2835 -114
rect 2867 -115 2881 -114
rect 2821 -285 2831 -115
rect 2871 -285 2881 -115
rect 3919 -115 3933 -114
rect 3965 -115 3979 -114
rect 3349 -140 3451 -132
rect 3349 -172 3384 -140
rect 3416 -172 3451 -140
rect 3349 -173 3451 -172
rect 2821 -286 2835 -285
rect 2867 -286 2881 -285
rect 3319 -215 3333 -214
rect 3365 -215 3379 -214
rect 3319 -285 3329 -215
rect 3369 -285 3379 -215
rect 3319 -286 3333 -285
rect 3365 -286 3379 -285
rect 3421 -215 3435 -214
rect 3467 -215 3481 -214
rect 3421 -285 3431 -215
rect 3471 -285 3481 -215
rect 3421 -286 3435 -285
rect 3467 -286 3481 -285
rect 3919 -285 3929 -115
rect 3969 -285 3979 -115
rect 3919 -286 3933 -285
rect 3965 -286 3979 -285
rect 4021 -115 4035 -114
rect 4067 -115 4081 -114
rect 4021 -285 4031 -115
rect 4071 -285 4081 -115
rect 4021 -286 4035 -285
rect 4067 -286 4081 -285
rect 4519 -115 4533 -114
rect 4565 -115 4579 -114
rect 4519 -285 4529 -115
rect 4569 -285 4579 -115
rect 4519 -286 4533 -285
rect 4565 -286 4579 -285
rect 4621 -115 4635 -114
rect 4667 -115 4681 -114
rect 4621 -285 4631 -115
rect 4671 -285 4681 -115
rect 4621 -286 4635 -285
rect 4667 -286 4681 -285
rect 5119 -115 5133 -114
rect 5165 -115 5179 -114
rect 5119 -285 5129 -115
rect 5169 -285 5179 -115
rect 5119 -286 5133 -285
rect 5165 -286 5179 -285
rect 5221 -115 5235 -114
rect 5267 -115 5281 -114
rect 5221 -285 5231 -115
rect 5271 -285 5281 -115
rect 5221 -286 5235 -285
rect 5267 -286 5281 -285
rect 5719 -285 5729 85
rect 5769 -285 5779 85
rect 5719 -286 5733 -285
rect 5765 -286 5779 -285
rect 5821 85 5835 86
rect 5867 85 5881 86
rect 5821 -285 5831 85
rect 5871 -285 5881 85
rect 5821 -286 5835 -285
rect 5867 -286 5881 -285
rect 6719 -285 6729 1285
rect 6769 -285 6779 1285
rect 6719 -286 6733 -285
rect 6765 -286 6779 -285
rect 6821 1285 6835 1286
rect 6867 1285 6881 1286
rect 6821 -285 6831 1285
rect 6871 -285 6881 1285
rect 7120 1200 7200 1210
rect 7120 -200 7130 1200
rect 7190 -200 7200 1200
rect 7120 -210 7140 -200
rect 7130 -220 7140 -210
rect 7180 -210 7200 -200
rect 7180 -220 7190 -210
rect 7130 -230 7190 -220
rect 6821 -286 6835 -285
rect 6867 -286 6881 -285
rect -7031 -324 -6971 -314
rect -7031 -364 -7021 -324
rect -6981 -328 -6971 -324
rect -6031 -324 -5971 -314
rect -6981 -360 -6816 -328
rect -6784 -360 -6749 -328
rect -6981 -364 -6971 -360
rect -7031 -374 -6971 -364
rect -6031 -364 -6021 -324
rect -5981 -328 -5971 -324
rect -5431 -324 -5371 -314
rect -5981 -360 -5816 -328
rect -5784 -360 -5749 -328
rect -5981 -364 -5971 -360
rect -6031 -374 -5971 -364
rect -5431 -364 -5421 -324
rect -5381 -328 -5371 -324
rect -4831 -324 -4771 -314
rect -5381 -360 -5216 -328
rect -5184 -360 -5149 -328
rect -5381 -364 -5371 -360
rect -5431 -374 -5371 -364
rect -4831 -364 -4821 -324
rect -4781 -328 -4771 -324
rect -4231 -324 -4171 -314
rect -4781 -360 -4616 -328
rect -4584 -360 -4549 -328
rect -4781 -364 -4771 -360
rect -4831 -374 -4771 -364
rect -4231 -364 -4221 -324
rect -4181 -328 -4171 -324
rect -3631 -324 -3571 -314
rect -4181 -360 -4016 -328
rect -3984 -360 -3949 -328
rect -4181 -364 -4171 -360
rect -4231 -374 -4171 -364
rect -3631 -364 -3621 -324
rect -3581 -328 -3571 -324
rect -3031 -324 -2971 -314
rect -3581 -360 -3416 -328
rect -3384 -360 -3349 -328
rect -3581 -364 -3571 -360
rect -3631 -374 -3571 -364
rect -3031 -364 -3021 -324
rect -2981 -328 -2971 -324
rect -2431 -324 -2371 -314
rect -2981 -360 -2816 -328
rect -2784 -360 -2749 -328
rect -2981 -364 -2971 -360
rect -3031 -374 -2971 -364
rect -2431 -364 -2421 -324
rect -2381 -328 -2371 -324
rect -1131 -324 -1071 -314
rect -2381 -360 -2216 -328
rect -2184 -360 -2149 -328
rect -2381 -364 -2371 -360
rect -2431 -374 -2371 -364
rect -1131 -364 -1121 -324
rect -1081 -328 -1071 -324
rect -531 -324 -471 -314
rect -1081 -360 -916 -328
rect -884 -360 -849 -328
rect -1081 -364 -1071 -360
rect -1131 -374 -1071 -364
rect -531 -364 -521 -324
rect -481 -328 -471 -324
rect 369 -324 429 -314
rect -481 -360 -316 -328
rect -284 -360 -249 -328
rect -481 -364 -471 -360
rect -531 -374 -471 -364
rect 369 -364 379 -324
rect 419 -328 429 -324
rect 969 -324 1029 -314
rect 419 -360 584 -328
rect 616 -360 651 -328
rect 419 -364 429 -360
rect 369 -374 429 -364
rect 969 -364 979 -324
rect 1019 -328 1029 -324
rect 2371 -324 2431 -314
rect 2371 -328 2381 -324
rect 1019 -360 1184 -328
rect 1216 -360 1251 -328
rect 2149 -360 2184 -328
rect 2216 -360 2381 -328
rect 1019 -364 1029 -360
rect 969 -374 1029 -364
rect 2371 -364 2381 -360
rect 2421 -364 2431 -324
rect 2971 -324 3031 -314
rect 2971 -328 2981 -324
rect 2749 -360 2784 -328
rect 2816 -360 2981 -328
rect 2371 -374 2431 -364
rect 2971 -364 2981 -360
rect 3021 -364 3031 -324
rect 3571 -324 3631 -314
rect 3571 -328 3581 -324
rect 3349 -360 3384 -328
rect 3416 -360 3581 -328
rect 2971 -374 3031 -364
rect 3571 -364 3581 -360
rect 3621 -364 3631 -324
rect 4171 -324 4231 -314
rect 4171 -328 4181 -324
rect 3949 -360 3984 -328
rect 4016 -360 4181 -328
rect 3571 -374 3631 -364
rect 4171 -364 4181 -360
rect 4221 -364 4231 -324
rect 4771 -324 4831 -314
rect 4771 -328 4781 -324
rect 4549 -360 4584 -328
rect 4616 -360 4781 -328
rect 4171 -374 4231 -364
rect 4771 -364 4781 -360
rect 4821 -364 4831 -324
rect 5371 -324 5431 -314
rect 5371 -328 5381 -324
rect 5149 -360 5184 -328
rect 5216 -360 5381 -328
rect 4771 -374 4831 -364
rect 5371 -364 5381 -360
rect 5421 -364 5431 -324
rect 5971 -324 6031 -314
rect 5971 -328 5981 -324
rect 5749 -360 5784 -328
rect 5816 -360 5981 -328
rect 5371 -374 5431 -364
rect 5971 -364 5981 -360
rect 6021 -364 6031 -324
rect 6971 -324 7031 -314
rect 6971 -328 6981 -324
rect 6749 -360 6784 -328
rect 6816 -360 6981 -328
rect 5971 -374 6031 -364
rect 6971 -364 6981 -360
rect 7021 -364 7031 -324
rect 6971 -374 7031 -364
rect -6210 -670 6210 -660
rect -6210 -730 -6200 -670
rect 6200 -730 6210 -670
rect -6210 -740 6210 -730
<< via1 >>
rect -7180 -200 -7140 -180
rect -7180 -220 -7140 -200
rect -6871 -285 -6867 1285
rect -6867 -285 -6835 1285
rect -6835 -285 -6831 1285
rect -6769 -285 -6765 1285
rect -6765 -285 -6733 1285
rect -6733 -285 -6729 1285
rect -5871 -285 -5867 85
rect -5867 -285 -5835 85
rect -5835 -285 -5831 85
rect -5769 -285 -5765 85
rect -5765 -285 -5733 85
rect -5733 -285 -5729 85
rect -5271 -285 -5267 -115
rect -5267 -285 -5235 -115
rect -5235 -285 -5231 -115
rect -5169 -285 -5165 -115
rect -5165 -285 -5133 -115
rect -5133 -285 -5129 -115
rect -4671 -285 -4667 -115
rect -4667 -285 -4635 -115
rect -4635 -285 -4631 -115
rect -4569 -285 -4565 -115
rect -4565 -285 -4533 -115
rect -4533 -285 -4529 -115
rect -4071 -285 -4067 -115
rect -4067 -285 -4035 -115
rect -4035 -285 -4031 -115
rect -3969 -285 -3965 -115
rect -3965 -285 -3933 -115
rect -3933 -285 -3929 -115
rect -3471 -285 -3467 -215
rect -3467 -285 -3435 -215
rect -3435 -285 -3431 -215
rect -3369 -285 -3365 -215
rect -3365 -285 -3333 -215
rect -3333 -285 -3329 -215
rect -2871 -285 -2867 -115
rect -2867 -285 -2835 -115
rect -2835 -285 -2831 -115
rect -2769 -285 -2765 -115
rect -2765 -285 -2733 -115
rect -2733 -285 -2729 -115
rect -2271 -285 -2267 -215
rect -2267 -285 -2235 -215
rect -2235 -285 -2231 -215
rect -2169 -285 -2165 -215
rect -2165 -285 -2133 -215
rect -2133 -285 -2129 -215
rect -971 -285 -967 85
rect -967 -285 -935 85
rect -935 -285 -931 85
rect -869 -285 -865 85
rect -865 -285 -833 85
rect -833 -285 -829 85
rect -371 -285 -367 85
rect -367 -285 -335 85
rect -335 -285 -331 85
rect -269 -285 -265 85
rect -265 -285 -233 85
rect -233 -285 -229 85
rect 529 -285 533 1285
rect 533 -285 565 1285
rect 565 -285 569 1285
rect 631 -285 635 1285
rect 635 -285 667 1285
rect 667 -285 671 1285
rect 1129 -285 1133 1285
rect 1133 -285 1165 1285
rect 1165 -285 1169 1285
rect 1231 -285 1235 1285
rect 1235 -285 1267 1285
rect 1267 -285 1271 1285
rect 1540 -200 1580 -180
rect 1540 -220 1580 -200
rect 2129 -285 2133 -215
rect 2133 -285 2165 -215
rect 2165 -285 2169 -215
rect 2231 -285 2235 -215
rect 2235 -285 2267 -215
rect 2267 -285 2271 -215
rect 2729 -285 2733 -115
rect 2733 -285 2765 -115
rect 2765 -285 2769 -115
rect 2831 -285 2835 -115
rect 2835 -285 2867 -115
rect 2867 -285 2871 -115
rect 3329 -285 3333 -215
rect 3333 -285 3365 -215
rect 3365 -285 3369 -215
rect 3431 -285 3435 -215
rect 3435 -285 3467 -215
rect 3467 -285 3471 -215
rect 3929 -285 3933 -115
rect 3933 -285 3965 -115
rect 3965 -285 3969 -115
rect 4031 -285 4035 -115
rect 4035 -285 4067 -115
rect 4067 -285 4071 -115
rect 4529 -285 4533 -115
rect 4533 -285 4565 -115
rect 4565 -285 4569 -115
rect 4631 -285 4635 -115
rect 4635 -285 4667 -115
rect 4667 -285 4671 -115
rect 5129 -285 5133 -115
rect 5133 -285 5165 -115
rect 5165 -285 5169 -115
rect 5231 -285 5235 -115
rect 5235 -285 5267 -115
rect 5267 -285 5271 -115
rect 5729 -285 5733 85
rect 5733 -285 5765 85
rect 5765 -285 5769 85
rect 5831 -285 5835 85
rect 5835 -285 5867 85
rect 5867 -285 5871 85
rect 6729 -285 6733 1285
rect 6733 -285 6765 1285
rect 6765 -285 6769 1285
rect 6831 -285 6835 1285
rect 6835 -285 6867 1285
rect 6867 -285 6871 1285
rect 7140 -200 7180 -180
rect 7140 -220 7180 -200
rect -7021 -364 -6981 -324
rect -6021 -364 -5981 -324
rect -5421 -364 -5381 -324
rect -4821 -364 -4781 -324
rect -4221 -364 -4181 -324
rect -3621 -364 -3581 -324
rect -3021 -364 -2981 -324
rect -2421 -364 -2381 -324
rect -1121 -364 -1081 -324
rect -521 -364 -481 -324
rect 379 -364 419 -324
rect 979 -364 1019 -324
rect 2381 -364 2421 -324
rect 2981 -364 3021 -324
rect 3581 -364 3621 -324
rect 4181 -364 4221 -324
rect 4781 -364 4821 -324
rect 5381 -364 5421 -324
rect 5981 -364 6021 -324
rect 6981 -364 7021 -324
<< metal2 >>
rect -289 2480 -209 2500
rect -289 2440 -269 2480
rect -229 2440 -209 2480
rect -289 2420 -209 2440
rect 611 2480 691 2500
rect 611 2440 631 2480
rect 671 2440 691 2480
rect 611 2420 691 2440
rect -391 2320 -311 2340
rect -391 2280 -371 2320
rect -331 2280 -311 2320
rect -391 2260 -311 2280
rect -889 2160 -809 2180
rect -889 2120 -869 2160
rect -829 2120 -809 2160
rect -889 2100 -809 2120
rect -6789 2000 -6709 2020
rect -6789 1960 -6769 2000
rect -6729 1960 -6709 2000
rect -6789 1940 -6709 1960
rect -5789 2000 -5709 2020
rect -5789 1960 -5769 2000
rect -5729 1960 -5709 2000
rect -5789 1940 -5709 1960
rect -991 2000 -911 2020
rect -991 1960 -971 2000
rect -931 1960 -911 2000
rect -991 1940 -911 1960
rect -6871 1285 -6831 1294
rect -7200 -180 -7120 -160
rect -7200 -220 -7180 -180
rect -7140 -220 -7120 -180
rect -7200 -240 -7120 -220
rect -7190 -3200 -7130 -240
rect -7041 -324 -6961 -304
rect -7041 -364 -7021 -324
rect -6981 -364 -6961 -324
rect -7041 -384 -6961 -364
rect -7031 -1920 -6971 -384
rect -6871 -1440 -6831 -285
rect -6769 1285 -6729 1940
rect -6769 -294 -6729 -285
rect -5871 85 -5831 94
rect -6041 -324 -5961 -304
rect -6041 -364 -6021 -324
rect -5981 -364 -5961 -324
rect -6041 -384 -5961 -364
rect -6891 -1460 -6811 -1440
rect -6891 -1500 -6871 -1460
rect -6831 -1500 -6811 -1460
rect -6891 -1520 -6811 -1500
rect -6031 -1760 -5971 -384
rect -5871 -1440 -5831 -285
rect -5769 85 -5729 1940
rect -2789 1840 -2709 1860
rect -2789 1800 -2769 1840
rect -2729 1800 -2709 1840
rect -2789 1780 -2709 1800
rect -2189 1840 -2109 1860
rect -2189 1800 -2169 1840
rect -2129 1800 -2109 1840
rect -2189 1780 -2109 1800
rect -3389 1680 -3309 1700
rect -3389 1640 -3369 1680
rect -3329 1640 -3309 1680
rect -3389 1620 -3309 1640
rect -2891 1680 -2811 1700
rect -2891 1640 -2871 1680
rect -2831 1640 -2811 1680
rect -2891 1620 -2811 1640
rect -5189 1520 -5109 1540
rect -5189 1480 -5169 1520
rect -5129 1480 -5109 1520
rect -5189 1460 -5109 1480
rect -4589 1520 -4509 1540
rect -4589 1480 -4569 1520
rect -4529 1480 -4509 1520
rect -4589 1460 -4509 1480
rect -3989 1520 -3909 1540
rect -3989 1480 -3969 1520
rect -3929 1480 -3909 1520
rect -3989 1460 -3909 1480
rect -5769 -294 -5729 -285
rect -5271 -115 -5231 -106
rect -5441 -324 -5361 -304
rect -5441 -364 -5421 -324
rect -5381 -364 -5361 -324
rect -5441 -384 -5361 -364
rect -5891 -1460 -5811 -1440
rect -5891 -1500 -5871 -1460
rect -5831 -1500 -5811 -1460
rect -5891 -1520 -5811 -1500
rect -6041 -1780 -5961 -1760
rect -6041 -1820 -6021 -1780
rect -5981 -1820 -5961 -1780
rect -6041 -1840 -5961 -1820
rect -7041 -1940 -6961 -1920
rect -7041 -1980 -7021 -1940
rect -6981 -1980 -6961 -1940
rect -7041 -2000 -6961 -1980
rect -5431 -2560 -5371 -384
rect -5271 -1120 -5231 -285
rect -5169 -115 -5129 1460
rect -5169 -294 -5129 -285
rect -4671 -115 -4631 -106
rect -4841 -324 -4761 -304
rect -4841 -364 -4821 -324
rect -4781 -364 -4761 -324
rect -4841 -384 -4761 -364
rect -5291 -1140 -5211 -1120
rect -5291 -1180 -5271 -1140
rect -5231 -1180 -5211 -1140
rect -5291 -1200 -5211 -1180
rect -5441 -2580 -5361 -2560
rect -5441 -2620 -5421 -2580
rect -5381 -2620 -5361 -2580
rect -5441 -2640 -5361 -2620
rect -4831 -2720 -4771 -384
rect -4671 -1280 -4631 -285
rect -4569 -115 -4529 1460
rect -4569 -294 -4529 -285
rect -4071 -115 -4031 -106
rect -4241 -324 -4161 -304
rect -4241 -364 -4221 -324
rect -4181 -364 -4161 -324
rect -4241 -384 -4161 -364
rect -4691 -1300 -4611 -1280
rect -4691 -1340 -4671 -1300
rect -4631 -1340 -4611 -1300
rect -4691 -1360 -4611 -1340
rect -4231 -1760 -4171 -384
rect -4071 -960 -4031 -285
rect -3969 -115 -3929 1460
rect -3969 -294 -3929 -285
rect -3471 -215 -3431 -206
rect -3641 -324 -3561 -304
rect -3641 -364 -3621 -324
rect -3581 -364 -3561 -324
rect -3641 -384 -3561 -364
rect -4091 -980 -4011 -960
rect -4091 -1020 -4071 -980
rect -4031 -1020 -4011 -980
rect -4091 -1040 -4011 -1020
rect -3631 -1600 -3571 -384
rect -3471 -960 -3431 -285
rect -3369 -215 -3329 1620
rect -3369 -294 -3329 -285
rect -2871 -115 -2831 1620
rect -2871 -294 -2831 -285
rect -2769 -115 -2729 1780
rect -2769 -294 -2729 -285
rect -2271 -215 -2231 -206
rect -3041 -324 -2961 -304
rect -3041 -364 -3021 -324
rect -2981 -364 -2961 -324
rect -3041 -384 -2961 -364
rect -2441 -324 -2361 -304
rect -2441 -364 -2421 -324
rect -2381 -364 -2361 -324
rect -2441 -384 -2361 -364
rect -3491 -980 -3411 -960
rect -3491 -1020 -3471 -980
rect -3431 -1020 -3411 -980
rect -3491 -1040 -3411 -1020
rect -3641 -1620 -3561 -1600
rect -3641 -1660 -3621 -1620
rect -3581 -1660 -3561 -1620
rect -3641 -1680 -3561 -1660
rect -4241 -1780 -4161 -1760
rect -4241 -1820 -4221 -1780
rect -4181 -1820 -4161 -1780
rect -4241 -1840 -4161 -1820
rect -3031 -2080 -2971 -384
rect -3041 -2100 -2961 -2080
rect -3041 -2140 -3021 -2100
rect -2981 -2140 -2961 -2100
rect -3041 -2160 -2961 -2140
rect -4841 -2740 -4761 -2720
rect -4841 -2780 -4821 -2740
rect -4781 -2780 -4761 -2740
rect -4841 -2800 -4761 -2780
rect -2431 -2880 -2371 -384
rect -2271 -960 -2231 -285
rect -2169 -215 -2129 1780
rect -2169 -294 -2129 -285
rect -971 85 -931 1940
rect -971 -294 -931 -285
rect -869 85 -829 2100
rect -869 -294 -829 -285
rect -371 85 -331 2260
rect -371 -294 -331 -285
rect -269 85 -229 2420
rect 509 2320 589 2340
rect 509 2280 529 2320
rect 569 2280 589 2320
rect 509 2260 589 2280
rect -269 -294 -229 -285
rect 529 1285 569 2260
rect 529 -294 569 -285
rect 631 1285 671 2420
rect 1211 2160 1291 2180
rect 1211 2120 1231 2160
rect 1271 2120 1291 2160
rect 1211 2100 1291 2120
rect 5709 2160 5789 2180
rect 5709 2120 5729 2160
rect 5769 2120 5789 2160
rect 5709 2100 5789 2120
rect 6709 2160 6789 2180
rect 6709 2120 6729 2160
rect 6769 2120 6789 2160
rect 6709 2100 6789 2120
rect 1109 2000 1189 2020
rect 1109 1960 1129 2000
rect 1169 1960 1189 2000
rect 1109 1940 1189 1960
rect 631 -294 671 -285
rect 1129 1285 1169 1940
rect 1129 -294 1169 -285
rect 1231 1285 1271 2100
rect 2109 1840 2189 1860
rect 2109 1800 2129 1840
rect 2169 1800 2189 1840
rect 2109 1780 2189 1800
rect 2709 1840 2789 1860
rect 2709 1800 2729 1840
rect 2769 1800 2789 1840
rect 2709 1780 2789 1800
rect 1520 -180 1600 -160
rect 1520 -220 1540 -180
rect 1580 -220 1600 -180
rect 1520 -240 1600 -220
rect 2129 -215 2169 1780
rect 2729 -115 2769 1780
rect 2811 1680 2891 1700
rect 2811 1640 2831 1680
rect 2871 1640 2891 1680
rect 2811 1620 2891 1640
rect 3309 1680 3389 1700
rect 3309 1640 3329 1680
rect 3369 1640 3389 1680
rect 3309 1620 3389 1640
rect 1231 -294 1271 -285
rect -1141 -324 -1061 -304
rect -1141 -364 -1121 -324
rect -1081 -364 -1061 -324
rect -1141 -384 -1061 -364
rect -541 -324 -461 -304
rect -541 -364 -521 -324
rect -481 -364 -461 -324
rect -541 -384 -461 -364
rect 359 -324 439 -304
rect 359 -364 379 -324
rect 419 -364 439 -324
rect 359 -384 439 -364
rect 959 -324 1039 -304
rect 959 -364 979 -324
rect 1019 -364 1039 -324
rect 959 -384 1039 -364
rect -2291 -980 -2211 -960
rect -2291 -1020 -2271 -980
rect -2231 -1020 -2211 -980
rect -2291 -1040 -2211 -1020
rect -1131 -2240 -1071 -384
rect -1141 -2260 -1061 -2240
rect -1141 -2300 -1121 -2260
rect -1081 -2300 -1061 -2260
rect -1141 -2320 -1061 -2300
rect -531 -2880 -471 -384
rect -2441 -2900 -2361 -2880
rect -2441 -2940 -2421 -2900
rect -2381 -2940 -2361 -2900
rect -2441 -2960 -2361 -2940
rect -541 -2900 -461 -2880
rect -541 -2940 -521 -2900
rect -481 -2940 -461 -2900
rect -541 -2960 -461 -2940
rect 369 -3040 429 -384
rect 969 -2400 1029 -384
rect 959 -2420 1039 -2400
rect 959 -2460 979 -2420
rect 1019 -2460 1039 -2420
rect 959 -2480 1039 -2460
rect 359 -3060 439 -3040
rect 359 -3100 379 -3060
rect 419 -3100 439 -3060
rect 359 -3120 439 -3100
rect 1530 -3200 1590 -240
rect 2129 -294 2169 -285
rect 2231 -215 2271 -206
rect 2231 -960 2271 -285
rect 2729 -294 2769 -285
rect 2831 -115 2871 1620
rect 2831 -294 2871 -285
rect 3329 -215 3369 1620
rect 3909 1520 3989 1540
rect 3909 1480 3929 1520
rect 3969 1480 3989 1520
rect 3909 1460 3989 1480
rect 4509 1520 4589 1540
rect 4509 1480 4529 1520
rect 4569 1480 4589 1520
rect 4509 1460 4589 1480
rect 5109 1520 5189 1540
rect 5109 1480 5129 1520
rect 5169 1480 5189 1520
rect 5109 1460 5189 1480
rect 3929 -115 3969 1460
rect 3329 -294 3369 -285
rect 3431 -215 3471 -206
rect 2361 -324 2441 -304
rect 2361 -364 2381 -324
rect 2421 -364 2441 -324
rect 2361 -384 2441 -364
rect 2961 -324 3041 -304
rect 2961 -364 2981 -324
rect 3021 -364 3041 -324
rect 2961 -384 3041 -364
rect 2211 -980 2291 -960
rect 2211 -1020 2231 -980
rect 2271 -1020 2291 -980
rect 2211 -1040 2291 -1020
rect 2371 -2880 2431 -384
rect 2971 -2080 3031 -384
rect 3431 -960 3471 -285
rect 3929 -294 3969 -285
rect 4031 -115 4071 -106
rect 3561 -324 3641 -304
rect 3561 -364 3581 -324
rect 3621 -364 3641 -324
rect 3561 -384 3641 -364
rect 3411 -980 3491 -960
rect 3411 -1020 3431 -980
rect 3471 -1020 3491 -980
rect 3411 -1040 3491 -1020
rect 3571 -1600 3631 -384
rect 4031 -960 4071 -285
rect 4529 -115 4569 1460
rect 4529 -294 4569 -285
rect 4631 -115 4671 -106
rect 4161 -324 4241 -304
rect 4161 -364 4181 -324
rect 4221 -364 4241 -324
rect 4161 -384 4241 -364
rect 4011 -980 4091 -960
rect 4011 -1020 4031 -980
rect 4071 -1020 4091 -980
rect 4011 -1040 4091 -1020
rect 3561 -1620 3641 -1600
rect 3561 -1660 3581 -1620
rect 3621 -1660 3641 -1620
rect 3561 -1680 3641 -1660
rect 4171 -1760 4231 -384
rect 4631 -1120 4671 -285
rect 5129 -115 5169 1460
rect 5729 85 5769 2100
rect 6729 1285 6769 2100
rect 5129 -294 5169 -285
rect 5231 -115 5271 -106
rect 4761 -324 4841 -304
rect 4761 -364 4781 -324
rect 4821 -364 4841 -324
rect 4761 -384 4841 -364
rect 4611 -1140 4691 -1120
rect 4611 -1180 4631 -1140
rect 4671 -1180 4691 -1140
rect 4611 -1200 4691 -1180
rect 4161 -1780 4241 -1760
rect 4161 -1820 4181 -1780
rect 4221 -1820 4241 -1780
rect 4161 -1840 4241 -1820
rect 2961 -2100 3041 -2080
rect 2961 -2140 2981 -2100
rect 3021 -2140 3041 -2100
rect 2961 -2160 3041 -2140
rect 4771 -2720 4831 -384
rect 5231 -1280 5271 -285
rect 5729 -294 5769 -285
rect 5831 85 5871 94
rect 5361 -324 5441 -304
rect 5361 -364 5381 -324
rect 5421 -364 5441 -324
rect 5361 -384 5441 -364
rect 5211 -1300 5291 -1280
rect 5211 -1340 5231 -1300
rect 5271 -1340 5291 -1300
rect 5211 -1360 5291 -1340
rect 5371 -2560 5431 -384
rect 5831 -1440 5871 -285
rect 6729 -294 6769 -285
rect 6831 1285 6871 1294
rect 7120 -180 7200 -160
rect 7120 -220 7140 -180
rect 7180 -220 7200 -180
rect 7120 -240 7200 -220
rect 5961 -324 6041 -304
rect 5961 -364 5981 -324
rect 6021 -364 6041 -324
rect 5961 -384 6041 -364
rect 5811 -1460 5891 -1440
rect 5811 -1500 5831 -1460
rect 5871 -1500 5891 -1460
rect 5811 -1520 5891 -1500
rect 5971 -1760 6031 -384
rect 6831 -1440 6871 -285
rect 6961 -324 7041 -304
rect 6961 -364 6981 -324
rect 7021 -364 7041 -324
rect 6961 -384 7041 -364
rect 6811 -1460 6891 -1440
rect 6811 -1500 6831 -1460
rect 6871 -1500 6891 -1460
rect 6811 -1520 6891 -1500
rect 5961 -1780 6041 -1760
rect 5961 -1820 5981 -1780
rect 6021 -1820 6041 -1780
rect 5961 -1840 6041 -1820
rect 6971 -1920 7031 -384
rect 6961 -1940 7041 -1920
rect 6961 -1980 6981 -1940
rect 7021 -1980 7041 -1940
rect 6961 -2000 7041 -1980
rect 5361 -2580 5441 -2560
rect 5361 -2620 5381 -2580
rect 5421 -2620 5441 -2580
rect 5361 -2640 5441 -2620
rect 4761 -2740 4841 -2720
rect 4761 -2780 4781 -2740
rect 4821 -2780 4841 -2740
rect 4761 -2800 4841 -2780
rect 2361 -2900 2441 -2880
rect 2361 -2940 2381 -2900
rect 2421 -2940 2441 -2900
rect 2361 -2960 2441 -2940
rect 7130 -3200 7190 -240
rect -7200 -3220 -7120 -3200
rect -7200 -3260 -7180 -3220
rect -7140 -3260 -7120 -3220
rect -7200 -3280 -7120 -3260
rect 1520 -3220 1600 -3200
rect 1520 -3260 1540 -3220
rect 1580 -3260 1600 -3220
rect 1520 -3280 1600 -3260
rect 7120 -3220 7200 -3200
rect 7120 -3260 7140 -3220
rect 7180 -3260 7200 -3220
rect 7120 -3280 7200 -3260
<< via2 >>
rect -269 2440 -229 2480
rect 631 2440 671 2480
rect -371 2280 -331 2320
rect -869 2120 -829 2160
rect -6769 1960 -6729 2000
rect -5769 1960 -5729 2000
rect -971 1960 -931 2000
rect -6871 -1500 -6831 -1460
rect -2769 1800 -2729 1840
rect -2169 1800 -2129 1840
rect -3369 1640 -3329 1680
rect -2871 1640 -2831 1680
rect -5169 1480 -5129 1520
rect -4569 1480 -4529 1520
rect -3969 1480 -3929 1520
rect -5871 -1500 -5831 -1460
rect -6021 -1820 -5981 -1780
rect -7021 -1980 -6981 -1940
rect -5271 -1180 -5231 -1140
rect -5421 -2620 -5381 -2580
rect -4671 -1340 -4631 -1300
rect -4071 -1020 -4031 -980
rect -3471 -1020 -3431 -980
rect -3621 -1660 -3581 -1620
rect -4221 -1820 -4181 -1780
rect -3021 -2140 -2981 -2100
rect -4821 -2780 -4781 -2740
rect 529 2280 569 2320
rect 1231 2120 1271 2160
rect 5729 2120 5769 2160
rect 6729 2120 6769 2160
rect 1129 1960 1169 2000
rect 2129 1800 2169 1840
rect 2729 1800 2769 1840
rect 2831 1640 2871 1680
rect 3329 1640 3369 1680
rect -2271 -1020 -2231 -980
rect -1121 -2300 -1081 -2260
rect -2421 -2940 -2381 -2900
rect -521 -2940 -481 -2900
rect 979 -2460 1019 -2420
rect 379 -3100 419 -3060
rect 3929 1480 3969 1520
rect 4529 1480 4569 1520
rect 5129 1480 5169 1520
rect 2231 -1020 2271 -980
rect 3431 -1020 3471 -980
rect 4031 -1020 4071 -980
rect 3581 -1660 3621 -1620
rect 4631 -1180 4671 -1140
rect 4181 -1820 4221 -1780
rect 2981 -2140 3021 -2100
rect 5231 -1340 5271 -1300
rect 5831 -1500 5871 -1460
rect 6831 -1500 6871 -1460
rect 5981 -1820 6021 -1780
rect 6981 -1980 7021 -1940
rect 5381 -2620 5421 -2580
rect 4781 -2780 4821 -2740
rect 2381 -2940 2421 -2900
rect -7180 -3260 -7140 -3220
rect 1540 -3260 1580 -3220
rect 7140 -3260 7180 -3220
<< metal3 >>
rect -340 2480 740 2500
rect -340 2440 -269 2480
rect -229 2440 631 2480
rect 671 2440 740 2480
rect -340 2420 740 2440
rect -440 2320 640 2340
rect -440 2280 -371 2320
rect -331 2280 529 2320
rect 569 2280 640 2320
rect -440 2260 640 2280
rect -900 2160 6900 2180
rect -900 2120 -869 2160
rect -829 2120 1231 2160
rect 1271 2120 5729 2160
rect 5769 2120 6729 2160
rect 6769 2120 6900 2160
rect -900 2100 6900 2120
rect -6900 2000 1300 2020
rect -6900 1960 -6769 2000
rect -6729 1960 -5769 2000
rect -5729 1960 -971 2000
rect -931 1960 1129 2000
rect 1169 1960 1300 2000
rect -6900 1940 1300 1960
rect -6200 1840 -2000 1860
rect -6200 1800 -2769 1840
rect -2729 1800 -2169 1840
rect -2129 1800 -2000 1840
rect -6200 1780 -2000 1800
rect 2000 1840 6200 1860
rect 2000 1800 2129 1840
rect 2169 1800 2729 1840
rect 2769 1800 6200 1840
rect 2000 1780 6200 1800
rect -6200 1680 -2000 1700
rect -6200 1640 -3369 1680
rect -3329 1640 -2871 1680
rect -2831 1640 -2000 1680
rect -6200 1620 -2000 1640
rect 2000 1680 6200 1700
rect 2000 1640 2831 1680
rect 2871 1640 3329 1680
rect 3369 1640 6200 1680
rect 2000 1620 6200 1640
rect -6200 1520 -2000 1540
rect -6200 1480 -5169 1520
rect -5129 1480 -4569 1520
rect -4529 1480 -3969 1520
rect -3929 1480 -2000 1520
rect -6200 1460 -2000 1480
rect 2000 1520 6200 1540
rect 2000 1480 3929 1520
rect 3969 1480 4529 1520
rect 4569 1480 5129 1520
rect 5169 1480 6200 1520
rect 2000 1460 6200 1480
rect -7400 -980 7400 -960
rect -7400 -1020 -4071 -980
rect -4031 -1020 -3471 -980
rect -3431 -1020 -2271 -980
rect -2231 -1020 2231 -980
rect 2271 -1020 3431 -980
rect 3471 -1020 4031 -980
rect 4071 -1020 7400 -980
rect -7400 -1040 7400 -1020
rect -7400 -1140 7400 -1120
rect -7400 -1180 -5271 -1140
rect -5231 -1180 4631 -1140
rect 4671 -1180 7400 -1140
rect -7400 -1200 7400 -1180
rect -7400 -1300 7400 -1280
rect -7400 -1340 -4671 -1300
rect -4631 -1340 5231 -1300
rect 5271 -1340 7400 -1300
rect -7400 -1360 7400 -1340
rect -7400 -1460 -5600 -1440
rect -7400 -1500 -6871 -1460
rect -6831 -1500 -5871 -1460
rect -5831 -1500 -5600 -1460
rect -7400 -1520 -5600 -1500
rect 5600 -1460 7400 -1440
rect 5600 -1500 5831 -1460
rect 5871 -1500 6831 -1460
rect 6871 -1500 7400 -1460
rect 5600 -1520 7400 -1500
rect -7400 -1620 7400 -1600
rect -7400 -1660 -3621 -1620
rect -3581 -1660 3581 -1620
rect 3621 -1660 7400 -1620
rect -7400 -1680 7400 -1660
rect -7400 -1780 7400 -1760
rect -7400 -1820 -6021 -1780
rect -5981 -1820 -4221 -1780
rect -4181 -1820 4181 -1780
rect 4221 -1820 5981 -1780
rect 6021 -1820 7400 -1780
rect -7400 -1840 7400 -1820
rect -7400 -1940 7400 -1920
rect -7400 -1980 -7021 -1940
rect -6981 -1980 6981 -1940
rect 7021 -1980 7400 -1940
rect -7400 -2000 7400 -1980
rect -7400 -2100 7400 -2080
rect -7400 -2140 -3021 -2100
rect -2981 -2140 2981 -2100
rect 3021 -2140 7400 -2100
rect -7400 -2160 7400 -2140
rect -7400 -2260 7400 -2240
rect -7400 -2300 -1121 -2260
rect -1081 -2300 7400 -2260
rect -7400 -2320 7400 -2300
rect -7400 -2420 7400 -2400
rect -7400 -2460 979 -2420
rect 1019 -2460 7400 -2420
rect -7400 -2480 7400 -2460
rect -7400 -2580 7400 -2560
rect -7400 -2620 -5421 -2580
rect -5381 -2620 5381 -2580
rect 5421 -2620 7400 -2580
rect -7400 -2640 7400 -2620
rect -7400 -2740 7400 -2720
rect -7400 -2780 -4821 -2740
rect -4781 -2780 4781 -2740
rect 4821 -2780 7400 -2740
rect -7400 -2800 7400 -2780
rect -7400 -2900 7400 -2880
rect -7400 -2940 -2421 -2900
rect -2381 -2940 -521 -2900
rect -481 -2940 2381 -2900
rect 2421 -2940 7400 -2900
rect -7400 -2960 7400 -2940
rect -7400 -3060 7400 -3040
rect -7400 -3100 379 -3060
rect 419 -3100 7400 -3060
rect -7400 -3120 7400 -3100
rect -7400 -3220 7400 -3200
rect -7400 -3260 -7180 -3220
rect -7140 -3260 1540 -3220
rect 1580 -3260 7140 -3220
rect 7180 -3260 7400 -3220
rect -7400 -3280 7400 -3260
<< labels >>
rlabel metal3 -7320 -1500 -7280 -1460 0 x1p
port 1 nsew
rlabel metal3 7280 -1500 7320 -1460 0 x1n
port 2 nsew
rlabel metal3 -7320 -1180 -7280 -1140 0 refp
port 3 nsew
rlabel metal3 -7320 -1340 -7280 -1300 0 refn
port 4 nsew
rlabel metal3 -7320 -1020 -7280 -980 0 vcm
port 5 nsew
rlabel metal3 -6820 1960 -6780 2000 0 ap
port 6 nsew
rlabel metal3 -6120 1480 -6080 1520 0 dp
port 7 nsew
rlabel metal3 -6120 1640 -6080 1680 0 tp
port 8 nsew
rlabel metal3 -6120 1800 -6080 1840 0 gp
port 9 nsew
rlabel metal3 -420 2280 -380 2320 0 op
port 10 nsew
rlabel metal3 6780 2120 6820 2160 0 an
port 11 nsew
rlabel metal3 6080 1480 6120 1520 0 dn
port 12 nsew
rlabel metal3 6080 1640 6120 1680 0 tn
port 13 nsew
rlabel metal3 6080 1800 6120 1840 0 gn
port 14 nsew
rlabel metal3 680 2440 720 2480 0 on
port 15 nsew
rlabel metal3 -7320 -1660 -7280 -1620 0 p1
port 16 nsew
rlabel metal3 -7320 -1820 -7280 -1780 0 p1d
port 17 nsew
rlabel metal3 -7320 -1980 -7280 -1940 0 p1db
port 18 nsew
rlabel metal3 -7320 -2140 -7280 -2100 0 p2
port 19 nsew
rlabel metal3 -7320 -2300 -7280 -2260 0 p2d
port 20 nsew
rlabel metal3 -7320 -2460 -7280 -2420 0 p2db
port 21 nsew
rlabel metal3 -7320 -2620 -7280 -2580 0 selp
port 22 nsew
rlabel metal3 -7320 -2780 -7280 -2740 0 seln
port 23 nsew
rlabel metal3 -7320 -2940 -7280 -2900 0 rst
port 24 nsew
rlabel metal3 -7320 -3100 -7280 -3060 0 rstb
port 25 nsew
rlabel metal3 -7320 -3260 -7280 -3220 0 vdd
port 26 nsew
rlabel metal1 -6120 -720 -6080 -680 0 vss
port 27 nsew
<< properties >>
string generator layout/sw2.tcl with the kit's sg13g2 device generators
<< end >>
