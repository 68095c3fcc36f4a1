magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798144811
<< checkpaint >>
rect -6681 197626 6681 203374
rect 193319 197626 206681 203374
rect -2340 4020 2740 4180
rect -2440 3860 2740 4020
rect -7000 1344 7000 3860
rect 198457 2374 202743 2874
rect 193919 2174 206081 2374
rect -7014 -2744 7014 1344
rect 193319 -2174 206681 2174
rect 193919 -2374 206081 -2174
rect -7000 -4640 7000 -2744
rect 198457 -2874 202743 -2374
rect -1200 -4800 3200 -4640
<< nwell >>
rect 360 -520 1200 1400
<< nmos >>
rect -4613 -300 -4587 -100
rect -4013 -300 -3987 300
rect -3413 -300 -3387 300
rect -2813 -300 -2787 -100
rect -2213 -300 -2187 100
rect -1613 -300 -1587 -100
rect -313 -300 -287 100
rect 1587 -300 1613 -100
rect 2187 -300 2213 100
rect 2787 -300 2813 -100
rect 3387 -300 3413 300
rect 3987 -300 4013 300
rect 4587 -300 4613 -100
<< pmos >>
rect 587 -300 613 1300
<< ndiff >>
rect -4081 286 -4013 300
rect -4681 -114 -4613 -100
rect -4681 -286 -4667 -114
rect -4635 -286 -4613 -114
rect -4681 -300 -4613 -286
rect -4587 -114 -4519 -100
rect -4587 -286 -4565 -114
rect -4533 -286 -4519 -114
rect -4587 -300 -4519 -286
rect -4081 -286 -4067 286
rect -4035 -286 -4013 286
rect -4081 -300 -4013 -286
rect -3987 286 -3919 300
rect -3987 -286 -3965 286
rect -3933 -286 -3919 286
rect -3987 -300 -3919 -286
rect -3481 286 -3413 300
rect -3481 -286 -3467 286
rect -3435 -286 -3413 286
rect -3481 -300 -3413 -286
rect -3387 286 -3319 300
rect -3387 -286 -3365 286
rect -3333 -286 -3319 286
rect -2281 86 -2213 100
rect -3387 -300 -3319 -286
rect -2881 -114 -2813 -100
rect -2881 -286 -2867 -114
rect -2835 -286 -2813 -114
rect -2881 -300 -2813 -286
rect -2787 -114 -2719 -100
rect -2787 -286 -2765 -114
rect -2733 -286 -2719 -114
rect -2787 -300 -2719 -286
rect -2281 -286 -2267 86
rect -2235 -286 -2213 86
rect -2281 -300 -2213 -286
rect -2187 86 -2119 100
rect -2187 -286 -2165 86
rect -2133 -286 -2119 86
rect -381 86 -313 100
rect -2187 -300 -2119 -286
rect -1681 -114 -1613 -100
rect -1681 -286 -1667 -114
rect -1635 -286 -1613 -114
rect -1681 -300 -1613 -286
rect -1587 -114 -1519 -100
rect -1587 -286 -1565 -114
rect -1533 -286 -1519 -114
rect -1587 -300 -1519 -286
rect -381 -286 -367 86
rect -335 -286 -313 86
rect -381 -300 -313 -286
rect -287 86 -219 100
rect -287 -286 -265 86
rect -233 -286 -219 86
rect -287 -300 -219 -286
rect 3319 286 3387 300
rect 2119 86 2187 100
rect 1519 -114 1587 -100
rect 1519 -286 1533 -114
rect 1565 -286 1587 -114
rect 1519 -300 1587 -286
rect 1613 -114 1681 -100
rect 1613 -286 1635 -114
rect 1667 -286 1681 -114
rect 1613 -300 1681 -286
rect 2119 -286 2133 86
rect 2165 -286 2187 86
rect 2119 -300 2187 -286
rect 2213 86 2281 100
rect 2213 -286 2235 86
rect 2267 -286 2281 86
rect 2213 -300 2281 -286
rect 2719 -114 2787 -100
rect 2719 -286 2733 -114
rect 2765 -286 2787 -114
rect 2719 -300 2787 -286
rect 2813 -114 2881 -100
rect 2813 -286 2835 -114
rect 2867 -286 2881 -114
rect 2813 -300 2881 -286
rect 3319 -286 3333 286
rect 3365 -286 3387 286
rect 3319 -300 3387 -286
rect 3413 286 3481 300
rect 3413 -286 3435 286
rect 3467 -286 3481 286
rect 3413 -300 3481 -286
rect 3919 286 3987 300
rect 3919 -286 3933 286
rect 3965 -286 3987 286
rect 3919 -300 3987 -286
rect 4013 286 4081 300
rect 4013 -286 4035 286
rect 4067 -286 4081 286
rect 4013 -300 4081 -286
rect 4519 -114 4587 -100
rect 4519 -286 4533 -114
rect 4565 -286 4587 -114
rect 4519 -300 4587 -286
rect 4613 -114 4681 -100
rect 4613 -286 4635 -114
rect 4667 -286 4681 -114
rect 4613 -300 4681 -286
<< pdiff >>
rect 519 1286 587 1300
rect 519 -286 533 1286
rect 565 -286 587 1286
rect 519 -300 587 -286
rect 613 1286 681 1300
rect 613 -286 635 1286
rect 667 -286 681 1286
rect 613 -300 681 -286
<< ndiffc >>
rect -4667 -286 -4635 -114
rect -4565 -286 -4533 -114
rect -4067 -286 -4035 286
rect -3965 -286 -3933 286
rect -3467 -286 -3435 286
rect -3365 -286 -3333 286
rect -2867 -286 -2835 -114
rect -2765 -286 -2733 -114
rect -2267 -286 -2235 86
rect -2165 -286 -2133 86
rect -1667 -286 -1635 -114
rect -1565 -286 -1533 -114
rect -367 -286 -335 86
rect -265 -286 -233 86
rect 1533 -286 1565 -114
rect 1635 -286 1667 -114
rect 2133 -286 2165 86
rect 2235 -286 2267 86
rect 2733 -286 2765 -114
rect 2835 -286 2867 -114
rect 3333 -286 3365 286
rect 3435 -286 3467 286
rect 3933 -286 3965 286
rect 4035 -286 4067 286
rect 4533 -286 4565 -114
rect 4635 -286 4667 -114
<< pdiffc >>
rect 533 -286 565 1286
rect 635 -286 667 1286
<< psubdiff >>
rect -5014 -670 5014 -656
rect -5014 -730 -5000 -670
rect 5000 -730 5014 -670
rect -5014 -744 5014 -730
<< nsubdiff >>
rect 946 1200 1034 1214
rect 946 -200 960 1200
rect 1020 -200 1034 1200
rect 946 -214 1034 -200
<< psubdiffcont >>
rect -5000 -730 5000 -670
<< nsubdiffcont >>
rect 960 -200 1020 1200
<< poly >>
rect 570 1360 630 1374
rect 570 1328 584 1360
rect 616 1328 630 1360
rect 570 1314 630 1328
rect 587 1300 613 1314
rect -4030 360 -3970 374
rect -4030 328 -4016 360
rect -3984 328 -3970 360
rect -4030 314 -3970 328
rect -3430 360 -3370 374
rect -3430 328 -3416 360
rect -3384 328 -3370 360
rect -3430 314 -3370 328
rect -4013 300 -3987 314
rect -3413 300 -3387 314
rect -4630 -40 -4570 -26
rect -4630 -72 -4616 -40
rect -4584 -72 -4570 -40
rect -4630 -86 -4570 -72
rect -4613 -100 -4587 -86
rect -2230 160 -2170 174
rect -2230 128 -2216 160
rect -2184 128 -2170 160
rect -2230 114 -2170 128
rect -330 160 -270 174
rect -330 128 -316 160
rect -284 128 -270 160
rect -330 114 -270 128
rect -2213 100 -2187 114
rect -313 100 -287 114
rect -2830 -40 -2770 -26
rect -2830 -72 -2816 -40
rect -2784 -72 -2770 -40
rect -2830 -86 -2770 -72
rect -2813 -100 -2787 -86
rect -1630 -40 -1570 -26
rect -1630 -72 -1616 -40
rect -1584 -72 -1570 -40
rect -1630 -86 -1570 -72
rect -1613 -100 -1587 -86
rect 3370 360 3430 374
rect 3370 328 3384 360
rect 3416 328 3430 360
rect 3370 314 3430 328
rect 3970 360 4030 374
rect 3970 328 3984 360
rect 4016 328 4030 360
rect 3970 314 4030 328
rect 3387 300 3413 314
rect 3987 300 4013 314
rect 2170 160 2230 174
rect 2170 128 2184 160
rect 2216 128 2230 160
rect 2170 114 2230 128
rect 2187 100 2213 114
rect 1570 -40 1630 -26
rect 1570 -72 1584 -40
rect 1616 -72 1630 -40
rect 1570 -86 1630 -72
rect 1587 -100 1613 -86
rect 2770 -40 2830 -26
rect 2770 -72 2784 -40
rect 2816 -72 2830 -40
rect 2770 -86 2830 -72
rect 2787 -100 2813 -86
rect 4570 -40 4630 -26
rect 4570 -72 4584 -40
rect 4616 -72 4630 -40
rect 4570 -86 4630 -72
rect 4587 -100 4613 -86
rect -4613 -314 -4587 -300
rect -4013 -314 -3987 -300
rect -3413 -314 -3387 -300
rect -2813 -314 -2787 -300
rect -2213 -314 -2187 -300
rect -1613 -314 -1587 -300
rect -313 -314 -287 -300
rect 587 -314 613 -300
rect 1587 -314 1613 -300
rect 2187 -314 2213 -300
rect 2787 -314 2813 -300
rect 3387 -314 3413 -300
rect 3987 -314 4013 -300
rect 4587 -314 4613 -300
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
rect -1630 -328 -1570 -314
rect -1630 -360 -1616 -328
rect -1584 -360 -1570 -328
rect -1630 -374 -1570 -360
rect -330 -328 -270 -314
rect -330 -360 -316 -328
rect -284 -360 -270 -328
rect -330 -374 -270 -360
rect 570 -328 630 -314
rect 570 -360 584 -328
rect 616 -360 630 -328
rect 570 -374 630 -360
rect 1570 -328 1630 -314
rect 1570 -360 1584 -328
rect 1616 -360 1630 -328
rect 1570 -374 1630 -360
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
<< polycont >>
rect 584 1328 616 1360
rect -4016 328 -3984 360
rect -3416 328 -3384 360
rect -4616 -72 -4584 -40
rect -2216 128 -2184 160
rect -316 128 -284 160
rect -2816 -72 -2784 -40
rect -1616 -72 -1584 -40
rect 3384 328 3416 360
rect 3984 328 4016 360
rect 2184 128 2216 160
rect 1584 -72 1616 -40
rect 2784 -72 2816 -40
rect 4584 -72 4616 -40
rect -4616 -360 -4584 -328
rect -4016 -360 -3984 -328
rect -3416 -360 -3384 -328
rect -2816 -360 -2784 -328
rect -2216 -360 -2184 -328
rect -1616 -360 -1584 -328
rect -316 -360 -284 -328
rect 584 -360 616 -328
rect 1584 -360 1616 -328
rect 2184 -360 2216 -328
rect 2784 -360 2816 -328
rect 3384 -360 3416 -328
rect 3984 -360 4016 -328
rect 4584 -360 4616 -328
<< metal1 >>
rect 549 1360 651 1368
rect 549 1328 584 1360
rect 616 1328 651 1360
rect 549 1327 651 1328
rect 519 1285 533 1286
rect 565 1285 579 1286
rect -4051 360 -3949 368
rect -4051 328 -4016 360
rect -3984 328 -3949 360
rect -4051 327 -3949 328
rect -3451 360 -3349 368
rect -3451 328 -3416 360
rect -3384 328 -3349 360
rect -3451 327 -3349 328
rect -4081 285 -4067 286
rect -4035 285 -4021 286
rect -4651 -40 -4549 -32
rect -4651 -72 -4616 -40
rect -4584 -72 -4549 -40
rect -4651 -73 -4549 -72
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
rect -4081 -285 -4071 285
rect -4031 -285 -4021 285
rect -4081 -286 -4067 -285
rect -4035 -286 -4021 -285
rect -3979 285 -3965 286
rect -3933 285 -3919 286
rect -3979 -285 -3969 285
rect -3929 -285 -3919 285
rect -3979 -286 -3965 -285
rect -3933 -286 -3919 -285
rect -3481 285 -3467 286
rect -3435 285 -3421 286
rect -3481 -285 -3471 285
rect -3431 -285 -3421 285
rect -3481 -286 -3467 -285
rect -3435 -286 -3421 -285
rect -3379 285 -3365 286
rect -3333 285 -3319 286
rect -3379 -285 -3369 285
rect -3329 -285 -3319 285
rect -2251 160 -2149 168
rect -2251 128 -2216 160
rect -2184 128 -2149 160
rect -2251 127 -2149 128
rect -351 160 -249 168
rect -351 128 -316 160
rect -284 128 -249 160
rect -351 127 -249 128
rect -2281 85 -2267 86
rect -2235 85 -2221 86
rect -2851 -40 -2749 -32
rect -2851 -72 -2816 -40
rect -2784 -72 -2749 -40
rect -2851 -73 -2749 -72
rect -3379 -286 -3365 -285
rect -3333 -286 -3319 -285
rect -2881 -115 -2867 -114
rect -2835 -115 -2821 -114
rect -2881 -285 -2871 -115
rect -2831 -285 -2821 -115
rect -2881 -286 -2867 -285
rect -2835 -286 -2821 -285
rect -2779 -115 -2765 -114
rect -2733 -115 -2719 -114
rect -2779 -285 -2769 -115
rect -2729 -285 -2719 -115
rect -2779 -286 -2765 -285
rect -2733 -286 -2719 -285
rect -2281 -285 -2271 85
rect -2231 -285 -2221 85
rect -2281 -286 -2267 -285
rect -2235 -286 -2221 -285
rect -2179 85 -2165 86
rect -2133 85 -2119 86
rect -2179 -285 -2169 85
rect -2129 -285 -2119 85
rect -381 85 -367 86
rect -335 85 -321 86
rect -1651 -40 -1549 -32
rect -1651 -72 -1616 -40
rect -1584 -72 -1549 -40
rect -1651 -73 -1549 -72
rect -2179 -286 -2165 -285
rect -2133 -286 -2119 -285
rect -1681 -115 -1667 -114
rect -1635 -115 -1621 -114
rect -1681 -285 -1671 -115
rect -1631 -285 -1621 -115
rect -1681 -286 -1667 -285
rect -1635 -286 -1621 -285
rect -1579 -115 -1565 -114
rect -1533 -115 -1519 -114
rect -1579 -285 -1569 -115
rect -1529 -285 -1519 -115
rect -1579 -286 -1565 -285
rect -1533 -286 -1519 -285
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
rect 950 1200 1030 1210
rect 950 -200 960 1200
rect 1020 -200 1030 1200
rect 3349 360 3451 368
rect 3349 328 3384 360
rect 3416 328 3451 360
rect 3349 327 3451 328
rect 3949 360 4051 368
rect 3949 328 3984 360
rect 4016 328 4051 360
rect 3949 327 4051 328
rect 3319 285 3333 286
rect 3365 285 3379 286
rect 2149 160 2251 168
rect 2149 128 2184 160
rect 2216 128 2251 160
rect 2149 127 2251 128
rect 2119 85 2133 86
rect 2165 85 2179 86
rect 1549 -40 1651 -32
rect 1549 -72 1584 -40
rect 1616 -72 1651 -40
rect 1549 -73 1651 -72
rect 950 -210 970 -200
rect 960 -220 970 -210
rect 1010 -210 1030 -200
rect 1519 -115 1533 -114
rect 1565 -115 1579 -114
rect 1010 -220 1020 -210
rect 960 -230 1020 -220
rect 621 -286 635 -285
rect 667 -286 681 -285
rect 1519 -285 1529 -115
rect 1569 -285 1579 -115
rect 1519 -286 1533 -285
rect 1565 -286 1579 -285
rect 1621 -115 1635 -114
rect 1667 -115 1681 -114
rect 1621 -285 1631 -115
rect 1671 -285 1681 -115
rect 1621 -286 1635 -285
rect 1667 -286 1681 -285
rect 2119 -285 2129 85
rect 2169 -285 2179 85
rect 2119 -286 2133 -285
rect 2165 -286 2179 -285
rect 2221 85 2235 86
rect 2267 85 2281 86
rect 2221 -285 2231 85
rect 2271 -285 2281 85
rect 2749 -40 2851 -32
rect 2749 -72 2784 -40
rect 2816 -72 2851 -40
rect 2749 -73 2851 -72
rect 2221 -286 2235 -285
rect 2267 -286 2281 -285
rect 2719 -115 2733 -114
rect 2765 -115 2779 -114
rect 2719 -285 2729 -115
rect 2769 -285 2779 -115
rect 2719 -286 2733 -285
rect 2765 -286 2779 -285
rect 2821 -115 2835 -114
rect 2867 -115 2881 -114
rect 2821 -285 2831 -115
rect 2871 -285 2881 -115
rect 2821 -286 2835 -285
rect 2867 -286 2881 -285
rect 3319 -285 3329 285
rect 3369 -285 3379 285
rect 3319 -286 3333 -285
rect 3365 -286 3379 -285
rect 3421 285 3435 286
rect 3467 285 3481 286
rect 3421 -285 3431 285
rect 3471 -285 3481 285
rect 3421 -286 3435 -285
rect 3467 -286 3481 -285
rect 3919 285 3933 286
rect 3965 285 3979 286
rect 3919 -285 3929 285
rect 3969 -285 3979 285
rect 3919 -286 3933 -285
rect 3965 -286 3979 -285
rect 4021 285 4035 286
rect 4067 285 4081 286
rect 4021 -285 4031 285
rect 4071 -285 4081 285
rect 4549 -40 4651 -32
rect 4549 -72 4584 -40
rect 4616 -72 4651 -40
rect 4549 -73 4651 -72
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
rect -4831 -324 -4771 -314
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
rect -1831 -324 -1771 -314
rect -2381 -360 -2216 -328
rect -2184 -360 -2149 -328
rect -2381 -364 -2371 -360
rect -2431 -374 -2371 -364
rect -1831 -364 -1821 -324
rect -1781 -328 -1771 -324
rect -531 -324 -471 -314
rect -1781 -360 -1616 -328
rect -1584 -360 -1549 -328
rect -1781 -364 -1771 -360
rect -1831 -374 -1771 -364
rect -531 -364 -521 -324
rect -481 -328 -471 -324
rect 369 -324 429 -314
rect -481 -360 -316 -328
rect -284 -360 -249 -328
rect -481 -364 -471 -360
rect -531 -374 -471 -364
rect 369 -364 379 -324
rect 419 -328 429 -324
rect 1771 -324 1831 -314
rect 1771 -328 1781 -324
rect 419 -360 584 -328
rect 616 -360 651 -328
rect 1549 -360 1584 -328
rect 1616 -360 1781 -328
rect 419 -364 429 -360
rect 369 -374 429 -364
rect 1771 -364 1781 -360
rect 1821 -364 1831 -324
rect 2371 -324 2431 -314
rect 2371 -328 2381 -324
rect 2149 -360 2184 -328
rect 2216 -360 2381 -328
rect 1771 -374 1831 -364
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
rect 4771 -374 4831 -364
rect -5010 -670 5010 -660
rect -5010 -730 -5000 -670
rect 5000 -730 5010 -670
rect -5010 -740 5010 -730
<< via1 >>
rect -4671 -285 -4667 -115
rect -4667 -285 -4635 -115
rect -4635 -285 -4631 -115
rect -4569 -285 -4565 -115
rect -4565 -285 -4533 -115
rect -4533 -285 -4529 -115
rect -4071 -285 -4067 285
rect -4067 -285 -4035 285
rect -4035 -285 -4031 285
rect -3969 -285 -3965 285
rect -3965 -285 -3933 285
rect -3933 -285 -3929 285
rect -3471 -285 -3467 285
rect -3467 -285 -3435 285
rect -3435 -285 -3431 285
rect -3369 -285 -3365 285
rect -3365 -285 -3333 285
rect -3333 -285 -3329 285
rect -2871 -285 -2867 -115
rect -2867 -285 -2835 -115
rect -2835 -285 -2831 -115
rect -2769 -285 -2765 -115
rect -2765 -285 -2733 -115
rect -2733 -285 -2729 -115
rect -2271 -285 -2267 85
rect -2267 -285 -2235 85
rect -2235 -285 -2231 85
rect -2169 -285 -2165 85
rect -2165 -285 -2133 85
rect -2133 -285 -2129 85
rect -1671 -285 -1667 -115
rect -1667 -285 -1635 -115
rect -1635 -285 -1631 -115
rect -1569 -285 -1565 -115
rect -1565 -285 -1533 -115
rect -1533 -285 -1529 -115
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
rect 970 -200 1010 -180
rect 970 -220 1010 -200
rect 1529 -285 1533 -115
rect 1533 -285 1565 -115
rect 1565 -285 1569 -115
rect 1631 -285 1635 -115
rect 1635 -285 1667 -115
rect 1667 -285 1671 -115
rect 2129 -285 2133 85
rect 2133 -285 2165 85
rect 2165 -285 2169 85
rect 2231 -285 2235 85
rect 2235 -285 2267 85
rect 2267 -285 2271 85
rect 2729 -285 2733 -115
rect 2733 -285 2765 -115
rect 2765 -285 2769 -115
rect 2831 -285 2835 -115
rect 2835 -285 2867 -115
rect 2867 -285 2871 -115
rect 3329 -285 3333 285
rect 3333 -285 3365 285
rect 3365 -285 3369 285
rect 3431 -285 3435 285
rect 3435 -285 3467 285
rect 3467 -285 3471 285
rect 3929 -285 3933 285
rect 3933 -285 3965 285
rect 3965 -285 3969 285
rect 4031 -285 4035 285
rect 4035 -285 4067 285
rect 4067 -285 4071 285
rect 4529 -285 4533 -115
rect 4533 -285 4565 -115
rect 4565 -285 4569 -115
rect 4631 -285 4635 -115
rect 4635 -285 4667 -115
rect 4667 -285 4671 -115
rect -4821 -364 -4781 -324
rect -4221 -364 -4181 -324
rect -3621 -364 -3581 -324
rect -3021 -364 -2981 -324
rect -2421 -364 -2381 -324
rect -1821 -364 -1781 -324
rect -521 -364 -481 -324
rect 379 -364 419 -324
rect 1781 -364 1821 -324
rect 2381 -364 2421 -324
rect 2981 -364 3021 -324
rect 3581 -364 3621 -324
rect 4181 -364 4221 -324
rect 4781 -364 4821 -324
<< metal2 >>
rect -289 2160 -209 2180
rect -289 2120 -269 2160
rect -229 2120 -209 2160
rect -289 2100 -209 2120
rect 611 2160 691 2180
rect 611 2120 631 2160
rect 671 2120 691 2160
rect 611 2100 691 2120
rect -391 2000 -311 2020
rect -391 1960 -371 2000
rect -331 1960 -311 2000
rect -391 1940 -311 1960
rect -2189 1840 -2109 1860
rect -2189 1800 -2169 1840
rect -2129 1800 -2109 1840
rect -2189 1780 -2109 1800
rect -1589 1840 -1509 1860
rect -1589 1800 -1569 1840
rect -1529 1800 -1509 1840
rect -1589 1780 -1509 1800
rect -2789 1680 -2709 1700
rect -2789 1640 -2769 1680
rect -2729 1640 -2709 1680
rect -2789 1620 -2709 1640
rect -2291 1680 -2211 1700
rect -2291 1640 -2271 1680
rect -2231 1640 -2211 1680
rect -2291 1620 -2211 1640
rect -4589 1520 -4509 1540
rect -4589 1480 -4569 1520
rect -4529 1480 -4509 1520
rect -4589 1460 -4509 1480
rect -3989 1520 -3909 1540
rect -3989 1480 -3969 1520
rect -3929 1480 -3909 1520
rect -3989 1460 -3909 1480
rect -3389 1520 -3309 1540
rect -3389 1480 -3369 1520
rect -3329 1480 -3309 1520
rect -3389 1460 -3309 1480
rect -4671 -115 -4631 -106
rect -4841 -324 -4761 -304
rect -4841 -364 -4821 -324
rect -4781 -364 -4761 -324
rect -4841 -384 -4761 -364
rect -4831 -1760 -4771 -384
rect -4671 -1440 -4631 -285
rect -4569 -115 -4529 1460
rect -4569 -294 -4529 -285
rect -4071 285 -4031 294
rect -4241 -324 -4161 -304
rect -4241 -364 -4221 -324
rect -4181 -364 -4161 -324
rect -4241 -384 -4161 -364
rect -4691 -1460 -4611 -1440
rect -4691 -1500 -4671 -1460
rect -4631 -1500 -4611 -1460
rect -4691 -1520 -4611 -1500
rect -4841 -1780 -4761 -1760
rect -4841 -1820 -4821 -1780
rect -4781 -1820 -4761 -1780
rect -4841 -1840 -4761 -1820
rect -4231 -2080 -4171 -384
rect -4071 -1120 -4031 -285
rect -3969 285 -3929 1460
rect -3969 -294 -3929 -285
rect -3471 285 -3431 294
rect -3641 -324 -3561 -304
rect -3641 -364 -3621 -324
rect -3581 -364 -3561 -324
rect -3641 -384 -3561 -364
rect -4091 -1140 -4011 -1120
rect -4091 -1180 -4071 -1140
rect -4031 -1180 -4011 -1140
rect -4091 -1200 -4011 -1180
rect -4241 -2100 -4161 -2080
rect -4241 -2140 -4221 -2100
rect -4181 -2140 -4161 -2100
rect -4241 -2160 -4161 -2140
rect -3631 -2240 -3571 -384
rect -3471 -1280 -3431 -285
rect -3369 285 -3329 1460
rect -3369 -294 -3329 -285
rect -2871 -115 -2831 -106
rect -3041 -324 -2961 -304
rect -3041 -364 -3021 -324
rect -2981 -364 -2961 -324
rect -3041 -384 -2961 -364
rect -3491 -1300 -3411 -1280
rect -3491 -1340 -3471 -1300
rect -3431 -1340 -3411 -1300
rect -3491 -1360 -3411 -1340
rect -3031 -1600 -2971 -384
rect -2871 -960 -2831 -285
rect -2769 -115 -2729 1620
rect -2769 -294 -2729 -285
rect -2271 85 -2231 1620
rect -2271 -294 -2231 -285
rect -2169 85 -2129 1780
rect -2169 -294 -2129 -285
rect -1671 -115 -1631 -106
rect -2441 -324 -2361 -304
rect -2441 -364 -2421 -324
rect -2381 -364 -2361 -324
rect -2441 -384 -2361 -364
rect -1841 -324 -1761 -304
rect -1841 -364 -1821 -324
rect -1781 -364 -1761 -324
rect -1841 -384 -1761 -364
rect -2891 -980 -2811 -960
rect -2891 -1020 -2871 -980
rect -2831 -1020 -2811 -980
rect -2891 -1040 -2811 -1020
rect -3041 -1620 -2961 -1600
rect -3041 -1660 -3021 -1620
rect -2981 -1660 -2961 -1620
rect -3041 -1680 -2961 -1660
rect -2431 -1920 -2371 -384
rect -2441 -1940 -2361 -1920
rect -2441 -1980 -2421 -1940
rect -2381 -1980 -2361 -1940
rect -2441 -2000 -2361 -1980
rect -3641 -2260 -3561 -2240
rect -3641 -2300 -3621 -2260
rect -3581 -2300 -3561 -2260
rect -3641 -2320 -3561 -2300
rect -1831 -2400 -1771 -384
rect -1671 -960 -1631 -285
rect -1569 -115 -1529 1780
rect -1569 -294 -1529 -285
rect -371 85 -331 1940
rect -371 -294 -331 -285
rect -269 85 -229 2100
rect 509 2000 589 2020
rect 509 1960 529 2000
rect 569 1960 589 2000
rect 509 1940 589 1960
rect -269 -294 -229 -285
rect 529 1285 569 1940
rect 529 -294 569 -285
rect 631 1285 671 2100
rect 1509 1840 1589 1860
rect 1509 1800 1529 1840
rect 1569 1800 1589 1840
rect 1509 1780 1589 1800
rect 2109 1840 2189 1860
rect 2109 1800 2129 1840
rect 2169 1800 2189 1840
rect 2109 1780 2189 1800
rect 1529 -115 1569 1780
rect 2129 85 2169 1780
rect 2211 1680 2291 1700
rect 2211 1640 2231 1680
rect 2271 1640 2291 1680
rect 2211 1620 2291 1640
rect 2709 1680 2789 1700
rect 2709 1640 2729 1680
rect 2769 1640 2789 1680
rect 2709 1620 2789 1640
rect 950 -180 1030 -160
rect 950 -220 970 -180
rect 1010 -220 1030 -180
rect 950 -240 1030 -220
rect 631 -294 671 -285
rect -541 -324 -461 -304
rect -541 -364 -521 -324
rect -481 -364 -461 -324
rect -541 -384 -461 -364
rect 359 -324 439 -304
rect 359 -364 379 -324
rect 419 -364 439 -324
rect 359 -384 439 -364
rect -1691 -980 -1611 -960
rect -1691 -1020 -1671 -980
rect -1631 -1020 -1611 -980
rect -1691 -1040 -1611 -1020
rect -531 -2400 -471 -384
rect -1841 -2420 -1761 -2400
rect -1841 -2460 -1821 -2420
rect -1781 -2460 -1761 -2420
rect -1841 -2480 -1761 -2460
rect -541 -2420 -461 -2400
rect -541 -2460 -521 -2420
rect -481 -2460 -461 -2420
rect -541 -2480 -461 -2460
rect 369 -2560 429 -384
rect 359 -2580 439 -2560
rect 359 -2620 379 -2580
rect 419 -2620 439 -2580
rect 359 -2640 439 -2620
rect 960 -2720 1020 -240
rect 1529 -294 1569 -285
rect 1631 -115 1671 -106
rect 1631 -960 1671 -285
rect 2129 -294 2169 -285
rect 2231 85 2271 1620
rect 2231 -294 2271 -285
rect 2729 -115 2769 1620
rect 3309 1520 3389 1540
rect 3309 1480 3329 1520
rect 3369 1480 3389 1520
rect 3309 1460 3389 1480
rect 3909 1520 3989 1540
rect 3909 1480 3929 1520
rect 3969 1480 3989 1520
rect 3909 1460 3989 1480
rect 4509 1520 4589 1540
rect 4509 1480 4529 1520
rect 4569 1480 4589 1520
rect 4509 1460 4589 1480
rect 3329 285 3369 1460
rect 2729 -294 2769 -285
rect 2831 -115 2871 -106
rect 1761 -324 1841 -304
rect 1761 -364 1781 -324
rect 1821 -364 1841 -324
rect 1761 -384 1841 -364
rect 2361 -324 2441 -304
rect 2361 -364 2381 -324
rect 2421 -364 2441 -324
rect 2361 -384 2441 -364
rect 1611 -980 1691 -960
rect 1611 -1020 1631 -980
rect 1671 -1020 1691 -980
rect 1611 -1040 1691 -1020
rect 1771 -2400 1831 -384
rect 2371 -1920 2431 -384
rect 2831 -960 2871 -285
rect 3329 -294 3369 -285
rect 3431 285 3471 294
rect 2961 -324 3041 -304
rect 2961 -364 2981 -324
rect 3021 -364 3041 -324
rect 2961 -384 3041 -364
rect 2811 -980 2891 -960
rect 2811 -1020 2831 -980
rect 2871 -1020 2891 -980
rect 2811 -1040 2891 -1020
rect 2971 -1600 3031 -384
rect 3431 -1120 3471 -285
rect 3929 285 3969 1460
rect 3929 -294 3969 -285
rect 4031 285 4071 294
rect 3561 -324 3641 -304
rect 3561 -364 3581 -324
rect 3621 -364 3641 -324
rect 3561 -384 3641 -364
rect 3411 -1140 3491 -1120
rect 3411 -1180 3431 -1140
rect 3471 -1180 3491 -1140
rect 3411 -1200 3491 -1180
rect 2961 -1620 3041 -1600
rect 2961 -1660 2981 -1620
rect 3021 -1660 3041 -1620
rect 2961 -1680 3041 -1660
rect 2361 -1940 2441 -1920
rect 2361 -1980 2381 -1940
rect 2421 -1980 2441 -1940
rect 2361 -2000 2441 -1980
rect 3571 -2240 3631 -384
rect 4031 -1280 4071 -285
rect 4529 -115 4569 1460
rect 4529 -294 4569 -285
rect 4631 -115 4671 -106
rect 4161 -324 4241 -304
rect 4161 -364 4181 -324
rect 4221 -364 4241 -324
rect 4161 -384 4241 -364
rect 4011 -1300 4091 -1280
rect 4011 -1340 4031 -1300
rect 4071 -1340 4091 -1300
rect 4011 -1360 4091 -1340
rect 4171 -2080 4231 -384
rect 4631 -1440 4671 -285
rect 4761 -324 4841 -304
rect 4761 -364 4781 -324
rect 4821 -364 4841 -324
rect 4761 -384 4841 -364
rect 4611 -1460 4691 -1440
rect 4611 -1500 4631 -1460
rect 4671 -1500 4691 -1460
rect 4611 -1520 4691 -1500
rect 4771 -1760 4831 -384
rect 4761 -1780 4841 -1760
rect 4761 -1820 4781 -1780
rect 4821 -1820 4841 -1780
rect 4761 -1840 4841 -1820
rect 4161 -2100 4241 -2080
rect 4161 -2140 4181 -2100
rect 4221 -2140 4241 -2100
rect 4161 -2160 4241 -2140
rect 3561 -2260 3641 -2240
rect 3561 -2300 3581 -2260
rect 3621 -2300 3641 -2260
rect 3561 -2320 3641 -2300
rect 1761 -2420 1841 -2400
rect 1761 -2460 1781 -2420
rect 1821 -2460 1841 -2420
rect 1761 -2480 1841 -2460
rect 950 -2740 1030 -2720
rect 950 -2780 970 -2740
rect 1010 -2780 1030 -2740
rect 950 -2800 1030 -2780
<< via2 >>
rect -269 2120 -229 2160
rect 631 2120 671 2160
rect -371 1960 -331 2000
rect -2169 1800 -2129 1840
rect -1569 1800 -1529 1840
rect -2769 1640 -2729 1680
rect -2271 1640 -2231 1680
rect -4569 1480 -4529 1520
rect -3969 1480 -3929 1520
rect -3369 1480 -3329 1520
rect -4671 -1500 -4631 -1460
rect -4821 -1820 -4781 -1780
rect -4071 -1180 -4031 -1140
rect -4221 -2140 -4181 -2100
rect -3471 -1340 -3431 -1300
rect -2871 -1020 -2831 -980
rect -3021 -1660 -2981 -1620
rect -2421 -1980 -2381 -1940
rect -3621 -2300 -3581 -2260
rect 529 1960 569 2000
rect 1529 1800 1569 1840
rect 2129 1800 2169 1840
rect 2231 1640 2271 1680
rect 2729 1640 2769 1680
rect -1671 -1020 -1631 -980
rect -1821 -2460 -1781 -2420
rect -521 -2460 -481 -2420
rect 379 -2620 419 -2580
rect 3329 1480 3369 1520
rect 3929 1480 3969 1520
rect 4529 1480 4569 1520
rect 1631 -1020 1671 -980
rect 2831 -1020 2871 -980
rect 3431 -1180 3471 -1140
rect 2981 -1660 3021 -1620
rect 2381 -1980 2421 -1940
rect 4031 -1340 4071 -1300
rect 4631 -1500 4671 -1460
rect 4781 -1820 4821 -1780
rect 4181 -2140 4221 -2100
rect 3581 -2300 3621 -2260
rect 1781 -2460 1821 -2420
rect 970 -2780 1010 -2740
<< metal3 >>
rect -340 2160 740 2180
rect -340 2120 -269 2160
rect -229 2120 631 2160
rect 671 2120 740 2160
rect -340 2100 740 2120
rect -440 2000 640 2020
rect -440 1960 -371 2000
rect -331 1960 529 2000
rect 569 1960 640 2000
rect -440 1940 640 1960
rect -5000 1840 -1400 1860
rect -5000 1800 -2169 1840
rect -2129 1800 -1569 1840
rect -1529 1800 -1400 1840
rect -5000 1780 -1400 1800
rect 1400 1840 5000 1860
rect 1400 1800 1529 1840
rect 1569 1800 2129 1840
rect 2169 1800 5000 1840
rect 1400 1780 5000 1800
rect -5000 1680 -1400 1700
rect -5000 1640 -2769 1680
rect -2729 1640 -2271 1680
rect -2231 1640 -1400 1680
rect -5000 1620 -1400 1640
rect 1400 1680 5000 1700
rect 1400 1640 2231 1680
rect 2271 1640 2729 1680
rect 2769 1640 5000 1680
rect 1400 1620 5000 1640
rect -5000 1520 -1400 1540
rect -5000 1480 -4569 1520
rect -4529 1480 -3969 1520
rect -3929 1480 -3369 1520
rect -3329 1480 -1400 1520
rect -5000 1460 -1400 1480
rect 1400 1520 5000 1540
rect 1400 1480 3329 1520
rect 3369 1480 3929 1520
rect 3969 1480 4529 1520
rect 4569 1480 5000 1520
rect 1400 1460 5000 1480
rect -5000 -980 5000 -960
rect -5000 -1020 -2871 -980
rect -2831 -1020 -1671 -980
rect -1631 -1020 1631 -980
rect 1671 -1020 2831 -980
rect 2871 -1020 5000 -980
rect -5000 -1040 5000 -1020
rect -5000 -1140 5000 -1120
rect -5000 -1180 -4071 -1140
rect -4031 -1180 3431 -1140
rect 3471 -1180 5000 -1140
rect -5000 -1200 5000 -1180
rect -5000 -1300 5000 -1280
rect -5000 -1340 -3471 -1300
rect -3431 -1340 4031 -1300
rect 4071 -1340 5000 -1300
rect -5000 -1360 5000 -1340
rect -5000 -1460 -4200 -1440
rect -5000 -1500 -4671 -1460
rect -4631 -1500 -4200 -1460
rect -5000 -1520 -4200 -1500
rect 4200 -1460 5000 -1440
rect 4200 -1500 4631 -1460
rect 4671 -1500 5000 -1460
rect 4200 -1520 5000 -1500
rect -5000 -1620 5000 -1600
rect -5000 -1660 -3021 -1620
rect -2981 -1660 2981 -1620
rect 3021 -1660 5000 -1620
rect -5000 -1680 5000 -1660
rect -5000 -1780 5000 -1760
rect -5000 -1820 -4821 -1780
rect -4781 -1820 4781 -1780
rect 4821 -1820 5000 -1780
rect -5000 -1840 5000 -1820
rect -5000 -1940 5000 -1920
rect -5000 -1980 -2421 -1940
rect -2381 -1980 2381 -1940
rect 2421 -1980 5000 -1940
rect -5000 -2000 5000 -1980
rect -5000 -2100 5000 -2080
rect -5000 -2140 -4221 -2100
rect -4181 -2140 4181 -2100
rect 4221 -2140 5000 -2100
rect -5000 -2160 5000 -2140
rect -5000 -2260 5000 -2240
rect -5000 -2300 -3621 -2260
rect -3581 -2300 3581 -2260
rect 3621 -2300 5000 -2260
rect -5000 -2320 5000 -2300
rect -5000 -2420 5000 -2400
rect -5000 -2460 -1821 -2420
rect -1781 -2460 -521 -2420
rect -481 -2460 1781 -2420
rect 1821 -2460 5000 -2420
rect -5000 -2480 5000 -2460
rect -5000 -2580 5000 -2560
rect -5000 -2620 379 -2580
rect 419 -2620 5000 -2580
rect -5000 -2640 5000 -2620
rect 800 -2740 1200 -2720
rect 800 -2780 970 -2740
rect 1010 -2780 1200 -2740
rect 800 -2800 1200 -2780
<< labels >>
rlabel metal3 -4920 -1500 -4880 -1460 0 inp
port 1 nsew
rlabel metal3 4880 -1500 4920 -1460 0 inn
port 2 nsew
rlabel metal3 -4920 -1180 -4880 -1140 0 refp
port 3 nsew
rlabel metal3 -4920 -1340 -4880 -1300 0 refn
port 4 nsew
rlabel metal3 -4920 -1020 -4880 -980 0 vcm
port 5 nsew
rlabel metal3 -4920 1480 -4880 1520 0 bp
port 6 nsew
rlabel metal3 -4920 1640 -4880 1680 0 tp
port 7 nsew
rlabel metal3 -4920 1800 -4880 1840 0 gp
port 8 nsew
rlabel metal3 -420 1960 -380 2000 0 op
port 9 nsew
rlabel metal3 4880 1480 4920 1520 0 bn
port 10 nsew
rlabel metal3 4880 1640 4920 1680 0 tn
port 11 nsew
rlabel metal3 4880 1800 4920 1840 0 gn
port 12 nsew
rlabel metal3 680 2120 720 2160 0 on
port 13 nsew
rlabel metal3 -4920 -1660 -4880 -1620 0 p1
port 14 nsew
rlabel metal3 -4920 -1820 -4880 -1780 0 p1d
port 15 nsew
rlabel metal3 -4920 -1980 -4880 -1940 0 p2
port 16 nsew
rlabel metal3 -4920 -2140 -4880 -2100 0 selp
port 17 nsew
rlabel metal3 -4920 -2300 -4880 -2260 0 seln
port 18 nsew
rlabel metal3 -4920 -2460 -4880 -2420 0 rst
port 19 nsew
rlabel metal3 -4920 -2620 -4880 -2580 0 rstb
port 20 nsew
rlabel metal3 1080 -2780 1120 -2740 0 vdd
port 21 nsew
rlabel metal1 -4920 -720 -4880 -680 0 vss
port 22 nsew
<< properties >>
string generator layout/sw1.tcl with the kit's sg13g2 device generators
<< end >>
