magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798164196
<< checkpaint >>
rect -4005 -9605 21855 21725
<< psubdiff >>
rect -1749 13455 19599 13469
rect -1749 -1735 -1735 13455
rect -1675 13381 19525 13395
rect -1675 -1661 -1661 13381
rect 19511 -1661 19525 13381
rect -1675 -1675 19525 -1661
rect 19585 -1735 19599 13455
rect -1749 -1749 19599 -1735
<< psubdiffcont >>
rect -1735 13395 19585 13455
rect -1735 -1675 -1675 13395
rect 19525 -1675 19585 13395
rect -1735 -1735 19585 -1675
<< metal1 >>
rect -1745 13455 19595 13465
rect -1745 -1735 -1735 13455
rect -1675 13385 19525 13395
rect -1675 -1665 -1665 13385
rect 19515 -1665 19525 13385
rect -1675 -1675 19525 -1665
rect 19585 -1735 19595 13455
rect -1745 -1745 19595 -1735
<< via1 >>
rect -625 13405 -585 13445
rect 1375 13405 1415 13445
rect 3375 13405 3415 13445
rect 5375 13405 5415 13445
rect 7375 13405 7415 13445
rect 9375 13405 9415 13445
rect 11375 13405 11415 13445
rect 13375 13405 13415 13445
rect 15375 13405 15415 13445
rect 17375 13405 17415 13445
rect -1725 11375 -1685 11415
rect -1725 9375 -1685 9415
rect -1725 7375 -1685 7415
rect -1725 5375 -1685 5415
rect -1725 3375 -1685 3415
rect -1725 1375 -1685 1415
rect -1725 -625 -1685 -585
rect 19535 11375 19575 11415
rect 19535 9375 19575 9415
rect 19535 7375 19575 7415
rect 19535 5375 19575 5415
rect 19535 3375 19575 3415
rect 19535 1375 19575 1415
rect 19535 -625 19575 -585
<< metal2 >>
rect -645 13445 -565 13465
rect -645 13405 -625 13445
rect -585 13405 -565 13445
rect -645 13385 -565 13405
rect 1355 13445 1435 13465
rect 1355 13405 1375 13445
rect 1415 13405 1435 13445
rect 1355 13385 1435 13405
rect 3355 13445 3435 13465
rect 3355 13405 3375 13445
rect 3415 13405 3435 13445
rect 3355 13385 3435 13405
rect 5355 13445 5435 13465
rect 5355 13405 5375 13445
rect 5415 13405 5435 13445
rect 5355 13385 5435 13405
rect 7355 13445 7435 13465
rect 7355 13405 7375 13445
rect 7415 13405 7435 13445
rect 7355 13385 7435 13405
rect 9355 13445 9435 13465
rect 9355 13405 9375 13445
rect 9415 13405 9435 13445
rect 9355 13385 9435 13405
rect 11355 13445 11435 13465
rect 11355 13405 11375 13445
rect 11415 13405 11435 13445
rect 11355 13385 11435 13405
rect 13355 13445 13435 13465
rect 13355 13405 13375 13445
rect 13415 13405 13435 13445
rect 13355 13385 13435 13405
rect 15355 13445 15435 13465
rect 15355 13405 15375 13445
rect 15415 13405 15435 13445
rect 15355 13385 15435 13405
rect 17355 13445 17435 13465
rect 17355 13405 17375 13445
rect 17415 13405 17435 13445
rect 17355 13385 17435 13405
rect -1745 11415 -1665 11435
rect -1745 11375 -1725 11415
rect -1685 11375 -1665 11415
rect -1745 11355 -1665 11375
rect 19515 11415 19595 11435
rect 19515 11375 19535 11415
rect 19575 11375 19595 11415
rect 19515 11355 19595 11375
rect -1745 9415 -1665 9435
rect -1745 9375 -1725 9415
rect -1685 9375 -1665 9415
rect -1745 9355 -1665 9375
rect 19515 9415 19595 9435
rect 19515 9375 19535 9415
rect 19575 9375 19595 9415
rect 19515 9355 19595 9375
rect -1745 7415 -1665 7435
rect -1745 7375 -1725 7415
rect -1685 7375 -1665 7415
rect -1745 7355 -1665 7375
rect 19515 7415 19595 7435
rect 19515 7375 19535 7415
rect 19575 7375 19595 7415
rect 19515 7355 19595 7375
rect -1745 5415 -1665 5435
rect -1745 5375 -1725 5415
rect -1685 5375 -1665 5415
rect -1745 5355 -1665 5375
rect 19515 5415 19595 5435
rect 19515 5375 19535 5415
rect 19575 5375 19595 5415
rect 19515 5355 19595 5375
rect -1745 3415 -1665 3435
rect -1745 3375 -1725 3415
rect -1685 3375 -1665 3415
rect -1745 3355 -1665 3375
rect 19515 3415 19595 3435
rect 19515 3375 19535 3415
rect 19575 3375 19595 3415
rect 19515 3355 19595 3375
rect -1745 1415 -1665 1435
rect -1745 1375 -1725 1415
rect -1685 1375 -1665 1415
rect -1745 1355 -1665 1375
rect 19515 1415 19595 1435
rect 19515 1375 19535 1415
rect 19575 1375 19595 1415
rect 19515 1355 19595 1375
rect -1745 -585 -1665 -565
rect -1745 -625 -1725 -585
rect -1685 -625 -1665 -585
rect -1745 -645 -1665 -625
rect 19515 -585 19595 -565
rect 19515 -625 19535 -585
rect 19575 -625 19595 -585
rect 19515 -645 19595 -625
<< via2 >>
rect -625 13405 -585 13445
rect 1375 13405 1415 13445
rect 3375 13405 3415 13445
rect 5375 13405 5415 13445
rect 7375 13405 7415 13445
rect 9375 13405 9415 13445
rect 11375 13405 11415 13445
rect 13375 13405 13415 13445
rect 15375 13405 15415 13445
rect 17375 13405 17415 13445
rect -1725 11375 -1685 11415
rect 19535 11375 19575 11415
rect -1725 9375 -1685 9415
rect 19535 9375 19575 9415
rect -1725 7375 -1685 7415
rect 19535 7375 19575 7415
rect -1725 5375 -1685 5415
rect 19535 5375 19575 5415
rect -1725 3375 -1685 3415
rect 19535 3375 19575 3415
rect -1725 1375 -1685 1415
rect 19535 1375 19575 1415
rect -1725 -625 -1685 -585
rect 19535 -625 19575 -585
<< metal3 >>
rect -645 13445 -565 13465
rect -645 13405 -625 13445
rect -585 13405 -565 13445
rect -645 13385 -565 13405
rect 1355 13445 1435 13465
rect 1355 13405 1375 13445
rect 1415 13405 1435 13445
rect 1355 13385 1435 13405
rect 3355 13445 3435 13465
rect 3355 13405 3375 13445
rect 3415 13405 3435 13445
rect 3355 13385 3435 13405
rect 5355 13445 5435 13465
rect 5355 13405 5375 13445
rect 5415 13405 5435 13445
rect 5355 13385 5435 13405
rect 7355 13445 7435 13465
rect 7355 13405 7375 13445
rect 7415 13405 7435 13445
rect 7355 13385 7435 13405
rect 9355 13445 9435 13465
rect 9355 13405 9375 13445
rect 9415 13405 9435 13445
rect 9355 13385 9435 13405
rect 11355 13445 11435 13465
rect 11355 13405 11375 13445
rect 11415 13405 11435 13445
rect 11355 13385 11435 13405
rect 13355 13445 13435 13465
rect 13355 13405 13375 13445
rect 13415 13405 13435 13445
rect 13355 13385 13435 13405
rect 15355 13445 15435 13465
rect 15355 13405 15375 13445
rect 15415 13405 15435 13445
rect 15355 13385 15435 13405
rect 17355 13445 17435 13465
rect 17355 13405 17375 13445
rect 17415 13405 17435 13445
rect 17355 13385 17435 13405
rect -1745 11415 -1665 11435
rect -1745 11375 -1725 11415
rect -1685 11375 -1665 11415
rect -1745 11355 -1665 11375
rect 19515 11415 19595 11435
rect 19515 11375 19535 11415
rect 19575 11375 19595 11415
rect 19515 11355 19595 11375
rect -1745 9415 -1665 9435
rect -1745 9375 -1725 9415
rect -1685 9375 -1665 9415
rect -1745 9355 -1665 9375
rect 19515 9415 19595 9435
rect 19515 9375 19535 9415
rect 19575 9375 19595 9415
rect 19515 9355 19595 9375
rect -1745 7415 -1665 7435
rect -1745 7375 -1725 7415
rect -1685 7375 -1665 7415
rect -1745 7355 -1665 7375
rect 19515 7415 19595 7435
rect 19515 7375 19535 7415
rect 19575 7375 19595 7415
rect 19515 7355 19595 7375
rect -1745 5415 -1665 5435
rect -1745 5375 -1725 5415
rect -1685 5375 -1665 5415
rect -1745 5355 -1665 5375
rect 19515 5415 19595 5435
rect 19515 5375 19535 5415
rect 19575 5375 19595 5415
rect 19515 5355 19595 5375
rect -1745 3415 -1665 3435
rect -1745 3375 -1725 3415
rect -1685 3375 -1665 3415
rect -1745 3355 -1665 3375
rect 19515 3415 19595 3435
rect 19515 3375 19535 3415
rect 19575 3375 19595 3415
rect 19515 3355 19595 3375
rect -1745 1415 -1665 1435
rect -1745 1375 -1725 1415
rect -1685 1375 -1665 1415
rect -1745 1355 -1665 1375
rect 19515 1415 19595 1435
rect 19515 1375 19535 1415
rect 19575 1375 19595 1415
rect 19515 1355 19595 1375
rect -1745 -585 -1665 -565
rect -1745 -625 -1725 -585
rect -1685 -625 -1665 -585
rect -1745 -645 -1665 -625
rect 19515 -585 19595 -565
rect 19515 -625 19535 -585
rect 19575 -625 19595 -585
rect 19515 -645 19595 -625
<< via3 >>
rect -625 13405 -585 13445
rect 1375 13405 1415 13445
rect 3375 13405 3415 13445
rect 5375 13405 5415 13445
rect 7375 13405 7415 13445
rect 9375 13405 9415 13445
rect 11375 13405 11415 13445
rect 13375 13405 13415 13445
rect 15375 13405 15415 13445
rect 17375 13405 17415 13445
rect -1725 11375 -1685 11415
rect 19535 11375 19575 11415
rect -1725 9375 -1685 9415
rect 19535 9375 19575 9415
rect -1725 7375 -1685 7415
rect 19535 7375 19575 7415
rect -1725 5375 -1685 5415
rect 19535 5375 19575 5415
rect -1725 3375 -1685 3415
rect 19535 3375 19575 3415
rect -1725 1375 -1685 1415
rect 19535 1375 19575 1415
rect -1725 -625 -1685 -585
rect 19535 -625 19575 -585
<< metal4 >>
rect -645 13445 -565 13465
rect -645 13405 -625 13445
rect -585 13405 -565 13445
rect -645 13385 -565 13405
rect 1355 13445 1435 13465
rect 1355 13405 1375 13445
rect 1415 13405 1435 13445
rect 1355 13385 1435 13405
rect 3355 13445 3435 13465
rect 3355 13405 3375 13445
rect 3415 13405 3435 13445
rect 3355 13385 3435 13405
rect 5355 13445 5435 13465
rect 5355 13405 5375 13445
rect 5415 13405 5435 13445
rect 5355 13385 5435 13405
rect 7355 13445 7435 13465
rect 7355 13405 7375 13445
rect 7415 13405 7435 13445
rect 7355 13385 7435 13405
rect 9355 13445 9435 13465
rect 9355 13405 9375 13445
rect 9415 13405 9435 13445
rect 9355 13385 9435 13405
rect 11355 13445 11435 13465
rect 11355 13405 11375 13445
rect 11415 13405 11435 13445
rect 11355 13385 11435 13405
rect 13355 13445 13435 13465
rect 13355 13405 13375 13445
rect 13415 13405 13435 13445
rect 13355 13385 13435 13405
rect 15355 13445 15435 13465
rect 15355 13405 15375 13445
rect 15415 13405 15435 13445
rect 15355 13385 15435 13405
rect 17355 13445 17435 13465
rect 17355 13405 17375 13445
rect 17415 13405 17435 13445
rect 17355 13385 17435 13405
rect -1745 11415 -1665 11435
rect -1745 11375 -1725 11415
rect -1685 11375 -1665 11415
rect -1745 11355 -1665 11375
rect 19515 11415 19595 11435
rect 19515 11375 19535 11415
rect 19575 11375 19595 11415
rect 19515 11355 19595 11375
rect -1745 9415 -1665 9435
rect -1745 9375 -1725 9415
rect -1685 9375 -1665 9415
rect -1745 9355 -1665 9375
rect 19515 9415 19595 9435
rect 19515 9375 19535 9415
rect 19575 9375 19595 9415
rect 19515 9355 19595 9375
rect -1745 7415 -1665 7435
rect -1745 7375 -1725 7415
rect -1685 7375 -1665 7415
rect -1745 7355 -1665 7375
rect 19515 7415 19595 7435
rect 19515 7375 19535 7415
rect 19575 7375 19595 7415
rect 19515 7355 19595 7375
rect -1745 5415 -1665 5435
rect -1745 5375 -1725 5415
rect -1685 5375 -1665 5415
rect -1745 5355 -1665 5375
rect 19515 5415 19595 5435
rect 19515 5375 19535 5415
rect 19575 5375 19595 5415
rect 19515 5355 19595 5375
rect -1745 3415 -1665 3435
rect -1745 3375 -1725 3415
rect -1685 3375 -1665 3415
rect -1745 3355 -1665 3375
rect 19515 3415 19595 3435
rect 19515 3375 19535 3415
rect 19575 3375 19595 3415
rect 19515 3355 19595 3375
rect -1745 1415 -1665 1435
rect -1745 1375 -1725 1415
rect -1685 1375 -1665 1415
rect -1745 1355 -1665 1375
rect 19515 1415 19595 1435
rect 19515 1375 19535 1415
rect 19575 1375 19595 1415
rect 19515 1355 19595 1375
rect -1745 -585 -1665 -565
rect -1745 -625 -1725 -585
rect -1685 -625 -1665 -585
rect -1745 -645 -1665 -625
rect 19515 -585 19595 -565
rect 19515 -625 19535 -585
rect 19575 -625 19595 -585
rect 19515 -645 19595 -625
rect 1845 -3905 2045 -1285
rect 5095 -2705 5295 -1285
rect 5415 -6305 5615 -1285
rect 8665 -5105 8865 -1285
rect 8985 -5105 9185 -1285
rect 12235 -5705 12435 -1285
rect 12555 -3305 12755 -1285
rect 15805 -3905 16005 -1285
<< via4 >>
rect -625 13405 -585 13445
rect 1375 13405 1415 13445
rect 3375 13405 3415 13445
rect 5375 13405 5415 13445
rect 7375 13405 7415 13445
rect 9375 13405 9415 13445
rect 11375 13405 11415 13445
rect 13375 13405 13415 13445
rect 15375 13405 15415 13445
rect 17375 13405 17415 13445
rect -1725 11375 -1685 11415
rect 19535 11375 19575 11415
rect -1725 9375 -1685 9415
rect 19535 9375 19575 9415
rect -1725 7375 -1685 7415
rect 19535 7375 19575 7415
rect -1725 5375 -1685 5415
rect 19535 5375 19575 5415
rect -1725 3375 -1685 3415
rect 19535 3375 19575 3415
rect -1725 1375 -1685 1415
rect 19535 1375 19575 1415
rect -1725 -625 -1685 -585
rect 19535 -625 19575 -585
rect 1845 -1285 2045 -1085
rect 5095 -1285 5295 -1085
rect 5095 -2905 5295 -2705
rect 5415 -1285 5615 -1085
rect 1845 -4105 2045 -3905
rect 8665 -1285 8865 -1085
rect 8665 -5305 8865 -5105
rect 8985 -1285 9185 -1085
rect 8985 -5305 9185 -5105
rect 12235 -1285 12435 -1085
rect 12555 -1285 12755 -1085
rect 12555 -3505 12755 -3305
rect 15805 -1285 16005 -1085
rect 15805 -4105 16005 -3905
rect 12235 -5905 12435 -5705
rect 5415 -6505 5615 -6305
<< metal5 >>
rect -2005 13525 19855 13725
rect -2005 -1805 -1805 13525
rect -1605 13125 19455 13325
rect -1605 10315 1405 13125
rect 2165 10315 4975 13125
rect 5735 10315 8545 13125
rect 9305 10315 12115 13125
rect 12875 10315 15685 13125
rect 16445 10315 19455 13125
rect -1605 10195 -1405 10315
rect 19255 10195 19455 10315
rect -1605 7385 1405 10195
rect 1845 7385 4975 10195
rect -1605 7265 -1405 7385
rect -1605 4455 1405 7265
rect -1605 4335 -1405 4455
rect 1845 4335 2045 7385
rect 5095 7265 5295 10195
rect 2165 4455 5295 7265
rect -1605 1525 1405 4335
rect 1845 1525 4975 4335
rect -1605 1405 -1405 1525
rect -1605 -1405 1405 1405
rect 1845 -1085 2045 1525
rect 2165 -1405 4975 1405
rect 5095 -1085 5295 4455
rect 5415 7265 5615 10195
rect 5735 7385 8865 10195
rect 5415 4455 8545 7265
rect 5415 -1085 5615 4455
rect 8665 4335 8865 7385
rect 5735 1525 8865 4335
rect 5735 -1405 8545 1405
rect 8665 -1085 8865 1525
rect 8985 7385 12115 10195
rect 8985 4335 9185 7385
rect 12235 7265 12435 10195
rect 9305 4455 12435 7265
rect 8985 1525 12115 4335
rect 8985 -1085 9185 1525
rect 9305 -1405 12115 1405
rect 12235 -1085 12435 4455
rect 12555 7265 12755 10195
rect 12875 7385 16005 10195
rect 16445 7385 19455 10195
rect 12555 4455 15685 7265
rect 12555 -1085 12755 4455
rect 15805 4335 16005 7385
rect 19255 7265 19455 7385
rect 16445 4455 19455 7265
rect 19255 4335 19455 4455
rect 12875 1525 16005 4335
rect 16445 1525 19455 4335
rect 12875 -1405 15685 1405
rect 15805 -1085 16005 1525
rect 19255 1405 19455 1525
rect 16445 -1405 19455 1405
rect -1605 -1605 19455 -1405
rect 19655 -1805 19855 13525
rect -2005 -2005 19855 -1805
rect -2005 -4405 -1405 -2005
rect 1645 -2705 16205 -2605
rect 1645 -2905 5095 -2705
rect 5295 -2905 16205 -2705
rect 1645 -3005 16205 -2905
rect 1645 -3305 16205 -3205
rect 1645 -3505 12555 -3305
rect 12755 -3505 16205 -3305
rect 1645 -3605 16205 -3505
rect 1645 -3905 16205 -3805
rect 1645 -4105 1845 -3905
rect 2045 -4105 15805 -3905
rect 16005 -4105 16205 -3905
rect 1645 -4205 16205 -4105
rect 19255 -4405 19855 -2005
rect -2005 -4805 19855 -4405
rect -2005 -7205 -1405 -4805
rect 1645 -5105 16205 -5005
rect 1645 -5305 8665 -5105
rect 8865 -5305 8985 -5105
rect 9185 -5305 16205 -5105
rect 1645 -5405 16205 -5305
rect 1645 -5705 16205 -5605
rect 1645 -5905 12235 -5705
rect 12435 -5905 16205 -5705
rect 1645 -6005 16205 -5905
rect 1645 -6305 16205 -6205
rect 1645 -6505 5415 -6305
rect 5615 -6505 16205 -6305
rect 1645 -6605 16205 -6505
rect 19255 -7205 19855 -4805
rect -2005 -7605 19855 -7205
<< via5 >>
rect -1805 13445 19655 13525
rect -1805 13405 -625 13445
rect -625 13405 -585 13445
rect -585 13405 1375 13445
rect 1375 13405 1415 13445
rect 1415 13405 3375 13445
rect 3375 13405 3415 13445
rect 3415 13405 5375 13445
rect 5375 13405 5415 13445
rect 5415 13405 7375 13445
rect 7375 13405 7415 13445
rect 7415 13405 9375 13445
rect 9375 13405 9415 13445
rect 9415 13405 11375 13445
rect 11375 13405 11415 13445
rect 11415 13405 13375 13445
rect 13375 13405 13415 13445
rect 13415 13405 15375 13445
rect 15375 13405 15415 13445
rect 15415 13405 17375 13445
rect 17375 13405 17415 13445
rect 17415 13405 19655 13445
rect -1805 13325 19655 13405
rect -1805 11415 -1605 13325
rect -1805 11375 -1725 11415
rect -1725 11375 -1685 11415
rect -1685 11375 -1605 11415
rect -1805 9415 -1605 11375
rect 19455 11415 19655 13325
rect 19455 11375 19535 11415
rect 19535 11375 19575 11415
rect 19575 11375 19655 11415
rect -1805 9375 -1725 9415
rect -1725 9375 -1685 9415
rect -1685 9375 -1605 9415
rect -1805 7415 -1605 9375
rect -1805 7375 -1725 7415
rect -1725 7375 -1685 7415
rect -1685 7375 -1605 7415
rect -1805 5415 -1605 7375
rect -1805 5375 -1725 5415
rect -1725 5375 -1685 5415
rect -1685 5375 -1605 5415
rect -1805 3415 -1605 5375
rect -1805 3375 -1725 3415
rect -1725 3375 -1685 3415
rect -1685 3375 -1605 3415
rect -1805 1415 -1605 3375
rect -1805 1375 -1725 1415
rect -1725 1375 -1685 1415
rect -1685 1375 -1605 1415
rect -1805 -585 -1605 1375
rect -1805 -625 -1725 -585
rect -1725 -625 -1685 -585
rect -1685 -625 -1605 -585
rect -1805 -1605 -1605 -625
rect 19455 9415 19655 11375
rect 19455 9375 19535 9415
rect 19535 9375 19575 9415
rect 19575 9375 19655 9415
rect 19455 7415 19655 9375
rect 19455 7375 19535 7415
rect 19535 7375 19575 7415
rect 19575 7375 19655 7415
rect 19455 5415 19655 7375
rect 19455 5375 19535 5415
rect 19535 5375 19575 5415
rect 19575 5375 19655 5415
rect 19455 3415 19655 5375
rect 19455 3375 19535 3415
rect 19535 3375 19575 3415
rect 19575 3375 19655 3415
rect 19455 1415 19655 3375
rect 19455 1375 19535 1415
rect 19535 1375 19575 1415
rect 19575 1375 19655 1415
rect 19455 -585 19655 1375
rect 19455 -625 19535 -585
rect 19535 -625 19575 -585
rect 19575 -625 19655 -585
rect 19455 -1605 19655 -625
rect -1805 -1805 19655 -1605
<< mimcap >>
rect -1285 12965 1285 13005
rect -1285 10475 -1245 12965
rect 1245 10475 1285 12965
rect -1285 10435 1285 10475
rect 2285 12965 4855 13005
rect 2285 10475 2325 12965
rect 4815 10475 4855 12965
rect 2285 10435 4855 10475
rect 5855 12965 8425 13005
rect 5855 10475 5895 12965
rect 8385 10475 8425 12965
rect 5855 10435 8425 10475
rect 9425 12965 11995 13005
rect 9425 10475 9465 12965
rect 11955 10475 11995 12965
rect 9425 10435 11995 10475
rect 12995 12965 15565 13005
rect 12995 10475 13035 12965
rect 15525 10475 15565 12965
rect 12995 10435 15565 10475
rect 16565 12965 19135 13005
rect 16565 10475 16605 12965
rect 19095 10475 19135 12965
rect 16565 10435 19135 10475
rect -1285 10035 1285 10075
rect -1285 7545 -1245 10035
rect 1245 7545 1285 10035
rect -1285 7505 1285 7545
rect 2285 10035 4855 10075
rect 2285 7545 2325 10035
rect 4815 7545 4855 10035
rect 2285 7505 4855 7545
rect 5855 10035 8425 10075
rect 5855 7545 5895 10035
rect 8385 7545 8425 10035
rect 5855 7505 8425 7545
rect 9425 10035 11995 10075
rect 9425 7545 9465 10035
rect 11955 7545 11995 10035
rect 9425 7505 11995 7545
rect 12995 10035 15565 10075
rect 12995 7545 13035 10035
rect 15525 7545 15565 10035
rect 12995 7505 15565 7545
rect 16565 10035 19135 10075
rect 16565 7545 16605 10035
rect 19095 7545 19135 10035
rect 16565 7505 19135 7545
rect -1285 7105 1285 7145
rect -1285 4615 -1245 7105
rect 1245 4615 1285 7105
rect -1285 4575 1285 4615
rect 2285 7105 4855 7145
rect 2285 4615 2325 7105
rect 4815 4615 4855 7105
rect 2285 4575 4855 4615
rect 5855 7105 8425 7145
rect 5855 4615 5895 7105
rect 8385 4615 8425 7105
rect 5855 4575 8425 4615
rect 9425 7105 11995 7145
rect 9425 4615 9465 7105
rect 11955 4615 11995 7105
rect 9425 4575 11995 4615
rect 12995 7105 15565 7145
rect 12995 4615 13035 7105
rect 15525 4615 15565 7105
rect 12995 4575 15565 4615
rect 16565 7105 19135 7145
rect 16565 4615 16605 7105
rect 19095 4615 19135 7105
rect 16565 4575 19135 4615
rect -1285 4175 1285 4215
rect -1285 1685 -1245 4175
rect 1245 1685 1285 4175
rect -1285 1645 1285 1685
rect 2285 4175 4855 4215
rect 2285 1685 2325 4175
rect 4815 1685 4855 4175
rect 2285 1645 4855 1685
rect 5855 4175 8425 4215
rect 5855 1685 5895 4175
rect 8385 1685 8425 4175
rect 5855 1645 8425 1685
rect 9425 4175 11995 4215
rect 9425 1685 9465 4175
rect 11955 1685 11995 4175
rect 9425 1645 11995 1685
rect 12995 4175 15565 4215
rect 12995 1685 13035 4175
rect 15525 1685 15565 4175
rect 12995 1645 15565 1685
rect 16565 4175 19135 4215
rect 16565 1685 16605 4175
rect 19095 1685 19135 4175
rect 16565 1645 19135 1685
rect -1285 1245 1285 1285
rect -1285 -1245 -1245 1245
rect 1245 -1245 1285 1245
rect -1285 -1285 1285 -1245
rect 2285 1245 4855 1285
rect 2285 -1245 2325 1245
rect 4815 -1245 4855 1245
rect 2285 -1285 4855 -1245
rect 5855 1245 8425 1285
rect 5855 -1245 5895 1245
rect 8385 -1245 8425 1245
rect 5855 -1285 8425 -1245
rect 9425 1245 11995 1285
rect 9425 -1245 9465 1245
rect 11955 -1245 11995 1245
rect 9425 -1285 11995 -1245
rect 12995 1245 15565 1285
rect 12995 -1245 13035 1245
rect 15525 -1245 15565 1245
rect 12995 -1285 15565 -1245
rect 16565 1245 19135 1285
rect 16565 -1245 16605 1245
rect 19095 -1245 19135 1245
rect 16565 -1285 19135 -1245
<< mimcapcontact >>
rect -1245 10475 1245 12965
rect 2325 10475 4815 12965
rect 5895 10475 8385 12965
rect 9465 10475 11955 12965
rect 13035 10475 15525 12965
rect 16605 10475 19095 12965
rect -1245 7545 1245 10035
rect 2325 7545 4815 10035
rect 5895 7545 8385 10035
rect 9465 7545 11955 10035
rect 13035 7545 15525 10035
rect 16605 7545 19095 10035
rect -1245 4615 1245 7105
rect 2325 4615 4815 7105
rect 5895 4615 8385 7105
rect 9465 4615 11955 7105
rect 13035 4615 15525 7105
rect 16605 4615 19095 7105
rect -1245 1685 1245 4175
rect 2325 1685 4815 4175
rect 5895 1685 8385 4175
rect 9465 1685 11955 4175
rect 13035 1685 15525 4175
rect 16605 1685 19095 4175
rect -1245 -1245 1245 1245
rect 2325 -1245 4815 1245
rect 5895 -1245 8385 1245
rect 9465 -1245 11955 1245
rect 13035 -1245 15525 1245
rect 16605 -1245 19095 1245
<< metal6 >>
rect -2005 19125 19855 19725
rect -2005 16725 -1405 19125
rect 1645 18125 7700 18725
rect 8100 18125 11270 18725
rect 11670 18125 16205 18725
rect 1645 17125 6180 17725
rect 6580 17125 9750 17725
rect 10150 17125 16205 17725
rect 19255 16725 19855 19125
rect -2005 16125 19855 16725
rect -2005 13725 -1405 16125
rect 1645 15125 2610 15725
rect 3010 15125 13320 15725
rect 13720 15125 16205 15725
rect 1645 14125 4130 14725
rect 4530 14125 14840 14725
rect 15240 14125 16205 14725
rect 19255 13725 19855 16125
rect -2005 13525 19855 13725
rect -2005 -1805 -1805 13525
rect -1605 13125 19455 13325
rect -1605 12965 1245 13125
rect -1605 10475 -1245 12965
rect 2325 12965 4815 13125
rect 5895 12965 8385 13125
rect 9465 12965 11955 13125
rect 13035 12965 15525 13125
rect 16605 12965 19455 13125
rect 19095 10475 19455 12965
rect -1605 10035 -1405 10475
rect 19255 10035 19455 10475
rect -1605 7545 -1245 10035
rect 19095 7545 19455 10035
rect -1605 7105 -1405 7545
rect 19255 7105 19455 7545
rect -1605 4615 -1245 7105
rect 19095 4615 19455 7105
rect -1605 4175 -1405 4615
rect 19255 4175 19455 4615
rect -1605 1685 -1245 4175
rect 19095 1685 19455 4175
rect -1605 1245 -1405 1685
rect 19255 1245 19455 1685
rect -1605 -1245 -1245 1245
rect -1605 -1405 1245 -1245
rect 2325 -1405 4815 -1245
rect 5895 -1405 8385 -1245
rect 9465 -1405 11955 -1245
rect 13035 -1405 15525 -1245
rect 19095 -1245 19455 1245
rect 16605 -1405 19455 -1245
rect -1605 -1605 19455 -1405
rect 19655 -1805 19855 13525
rect -2005 -2005 19855 -1805
<< via6 >>
rect 7700 18125 8100 18725
rect 11270 18125 11670 18725
rect 6180 17125 6580 17725
rect 9750 17125 10150 17725
rect 2610 15125 3010 15725
rect 13320 15125 13720 15725
rect 4130 14125 4530 14725
rect 14840 14125 15240 14725
rect 2610 7705 3010 9875
rect 6180 7705 6580 9875
rect 9750 7705 10150 9875
rect 13320 7705 13720 9875
rect 4130 4775 4530 6945
rect 7700 4775 8100 6945
rect 11270 4775 11670 6945
rect 14840 4775 15240 6945
rect 2610 1845 3010 4015
rect 6180 1845 6580 4015
rect 9750 1845 10150 4015
rect 13320 1845 13720 4015
<< metal7 >>
rect 2610 9875 3010 15125
rect 2610 4015 3010 7705
rect 4130 6945 4530 14125
rect 6180 9875 6580 17125
rect 6180 4015 6580 7705
rect 7700 6945 8100 18125
rect 9750 9875 10150 17125
rect 9750 4015 10150 7705
rect 11270 6945 11670 18125
rect 13320 9875 13720 15125
rect 13320 4015 13720 7705
rect 14840 6945 15240 14125
<< labels >>
rlabel metal5 1845 -2805 1845 -2805 0 ap
port 1 nsew
rlabel metal5 1845 -3405 1845 -3405 0 dp
port 2 nsew
rlabel metal6 1845 14425 1845 14425 0 tp
port 3 nsew
rlabel metal6 1845 15425 1845 15425 0 gp
port 4 nsew
rlabel metal5 1845 -4005 1845 -4005 0 op
port 5 nsew
rlabel metal5 1845 -6405 1845 -6405 0 an
port 6 nsew
rlabel metal5 1845 -5805 1845 -5805 0 dn
port 7 nsew
rlabel metal6 1845 18425 1845 18425 0 tn
port 8 nsew
rlabel metal6 1845 17425 1845 17425 0 gn
port 9 nsew
rlabel metal5 1845 -5205 1845 -5205 0 on
port 10 nsew
rlabel metal5 -1905 -1905 -1905 -1905 0 vss
port 11 nsew
<< properties >>
string generator layout/caps2.tcl through layout/caps.tcl with sg13g2::cap_cmim_draw
<< end >>
