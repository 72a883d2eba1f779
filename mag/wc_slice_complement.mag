magic
tech sky130A
magscale 1 2
timestamp 1
<< metal1 >>
rect 0 -48 3312 48
rect 704 76 768 128
rect 244 280 308 332
rect 1762 280 1826 332
rect 60 416 124 468
rect 244 416 308 468
rect 336 416 400 468
rect 612 416 676 468
rect 980 416 1044 468
rect 1256 416 1320 468
rect 1900 416 1964 468
rect 2544 416 2608 468
rect 2820 416 2884 468
rect 1072 484 1136 536
rect 382 552 446 604
rect 2682 552 2746 604
rect 1348 620 1412 672
rect 2038 688 2102 740
rect 0 1040 3312 1136
<< metal2 >>
rect 170 0 198 102
rect 156 65 212 139
rect 708 65 764 139
rect 710 70 762 134
rect 248 201 304 275
rect 616 201 672 275
rect 262 238 290 306
rect 630 238 658 442
rect 250 274 302 338
rect 1768 274 1820 338
rect 1780 306 1808 374
rect 340 337 396 411
rect 984 337 1040 411
rect 1766 337 1822 411
rect 2824 337 2880 411
rect 354 374 382 442
rect 998 374 1026 442
rect 2838 374 2866 442
rect 66 410 118 474
rect 250 410 302 474
rect 342 410 394 474
rect 618 410 670 474
rect 986 410 1038 474
rect 1262 410 1314 474
rect 1906 410 1958 474
rect 2550 410 2602 474
rect 2826 410 2878 474
rect 78 442 106 510
rect 262 442 290 918
rect 1274 442 1302 782
rect 1918 442 1946 646
rect 2562 442 2590 918
rect 64 473 120 547
rect 1076 473 1132 547
rect 1078 478 1130 542
rect 388 546 440 610
rect 2688 546 2740 610
rect 400 578 428 646
rect 386 609 442 683
rect 1352 609 1408 683
rect 1904 609 1960 683
rect 1950 609 2006 683
rect 1354 614 1406 678
rect 2044 682 2096 746
rect 2056 714 2084 782
rect 1260 745 1316 819
rect 1490 745 1546 819
rect 2042 745 2098 819
rect 156 881 212 955
rect 248 881 304 955
rect 2548 881 2604 955
rect 170 918 198 1088
<< metal3 >>
rect 151 69 217 135
rect 151 69 769 135
rect 703 69 769 135
rect 243 205 309 271
rect 243 205 677 271
rect 611 205 677 271
rect 335 341 401 407
rect 335 341 2885 407
rect 979 341 1045 407
rect 1761 341 1827 407
rect 2819 341 2885 407
rect 59 477 125 543
rect 59 477 1137 543
rect 1071 477 1137 543
rect 381 613 447 679
rect 381 613 1413 679
rect 1347 613 1413 679
rect 1882 613 2028 679
rect 1899 613 1965 679
rect 1945 613 2011 679
rect 1255 749 1321 815
rect 1255 749 2103 815
rect 1485 749 1551 815
rect 2037 749 2103 815
rect 151 885 217 951
rect 151 885 2609 951
rect 243 885 309 951
rect 2543 885 2609 951
<< via1 >>
rect 710 76 762 128
rect 250 280 302 332
rect 1768 280 1820 332
rect 66 416 118 468
rect 250 416 302 468
rect 342 416 394 468
rect 618 416 670 468
rect 986 416 1038 468
rect 1262 416 1314 468
rect 1906 416 1958 468
rect 2550 416 2602 468
rect 2826 416 2878 468
rect 1078 484 1130 536
rect 388 552 440 604
rect 2688 552 2740 604
rect 1354 620 1406 672
rect 2044 688 2096 740
<< via2 >>
rect 156 74 212 130
rect 708 74 764 130
rect 248 210 304 266
rect 616 210 672 266
rect 340 346 396 402
rect 984 346 1040 402
rect 1766 346 1822 402
rect 2824 346 2880 402
rect 64 482 120 538
rect 1076 482 1132 538
rect 386 618 442 674
rect 1352 618 1408 674
rect 1904 618 1960 674
rect 1950 618 2006 674
rect 1260 754 1316 810
rect 1490 754 1546 810
rect 2042 754 2098 810
rect 156 890 212 946
rect 248 890 304 946
rect 2548 890 2604 946
<< viali >>
rect 719 85 753 119
rect 75 425 109 459
rect 259 425 293 459
rect 351 425 385 459
rect 627 425 661 459
rect 995 425 1029 459
rect 1271 425 1305 459
rect 1915 425 1949 459
rect 2835 425 2869 459
rect 1087 493 1121 527
rect 1363 629 1397 663
use wc_cmux_tg cmux
timestamp 1
transform 1 0 0 0 1 0
box 0 0 552 1088
use wc_inv_2 restore
timestamp 1
transform 1 0 552 0 1 0
box 0 0 276 1088
use wc_tap tap
timestamp 1
transform 1 0 828 0 1 0
box 0 0 92 1088
use wc_inv_2 propagate
timestamp 1
transform 1 0 920 0 1 0
box 0 0 276 1088
use wc_inv_2 invert
timestamp 1
transform 1 0 1196 0 1 0
box 0 0 276 1088
use wc_xnor2_tg xnor
timestamp 1
transform 1 0 1472 0 1 0
box 0 0 920 1088
use wc_xor2_tg xor
timestamp 1
transform 1 0 2392 0 1 0
box 0 0 920 1088
<< labels >>
flabel metal2 s 1490 745 1546 819 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel metal2 s 1950 609 2006 683 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel metal2 s 170 1060 198 1088 0 FreeSans 200 0 0 0 CI
port 3 nsew signal input
flabel metal2 s 170 0 198 28 0 FreeSans 200 0 0 0 CO
port 4 nsew signal output
flabel metal2 s 2688 546 2740 610 0 FreeSans 200 0 0 0 S
port 5 nsew signal output
flabel metal1 s 0 -48 3312 48 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground inout abutment
flabel metal1 s 0 1040 3312 1136 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power inout abutment
<< properties >>
string FIXED_BBOX 0 0 3312 1088
string LEFclass BLOCK
<< end >>
