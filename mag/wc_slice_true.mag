magic
tech sky130A
magscale 1 2
timestamp 1
<< metal1 >>
rect 0 -48 3036 48
rect 152 144 216 196
rect 1072 212 1136 264
rect 244 280 308 332
rect 1808 280 1872 332
rect 2728 280 2792 332
rect 60 416 124 468
rect 336 416 400 468
rect 612 416 676 468
rect 980 416 1044 468
rect 1624 416 1688 468
rect 2544 416 2608 468
rect 382 552 446 604
rect 2406 552 2470 604
rect 1716 688 1780 740
rect 704 892 768 944
rect 0 1040 3036 1136
<< metal2 >>
rect 170 0 198 170
rect 156 65 212 139
rect 2732 65 2788 139
rect 170 102 198 170
rect 2746 102 2774 306
rect 158 138 210 202
rect 64 201 120 275
rect 1076 201 1132 275
rect 2548 201 2604 275
rect 1078 206 1130 270
rect 78 238 106 442
rect 2562 238 2590 442
rect 250 274 302 338
rect 1814 274 1866 338
rect 2734 274 2786 338
rect 262 306 290 510
rect 1826 306 1854 374
rect 340 337 396 411
rect 984 337 1040 411
rect 1812 337 1868 411
rect 354 374 382 442
rect 998 374 1026 442
rect 66 410 118 474
rect 342 410 394 474
rect 618 410 670 474
rect 986 410 1038 474
rect 1630 410 1682 474
rect 2550 410 2602 474
rect 630 442 658 510
rect 1642 442 1670 782
rect 248 473 304 547
rect 616 473 672 547
rect 388 546 440 610
rect 2412 546 2464 610
rect 400 578 428 646
rect 386 609 442 683
rect 1398 609 1454 683
rect 1720 609 1776 683
rect 1734 646 1762 714
rect 1722 682 1774 746
rect 1582 745 1638 819
rect 1628 745 1684 819
rect 156 881 212 955
rect 708 881 764 955
rect 710 886 762 950
rect 170 918 198 1088
<< metal3 >>
rect 151 69 217 135
rect 151 69 2793 135
rect 2727 69 2793 135
rect 59 205 125 271
rect 59 205 2609 271
rect 1071 205 1137 271
rect 2543 205 2609 271
rect 335 341 401 407
rect 335 341 1873 407
rect 979 341 1045 407
rect 1807 341 1873 407
rect 243 477 309 543
rect 243 477 677 543
rect 611 477 677 543
rect 381 613 447 679
rect 381 613 1781 679
rect 1393 613 1459 679
rect 1715 613 1781 679
rect 1560 749 1706 815
rect 1577 749 1643 815
rect 1623 749 1689 815
rect 151 885 217 951
rect 151 885 769 951
rect 703 885 769 951
<< via1 >>
rect 158 144 210 196
rect 1078 212 1130 264
rect 250 280 302 332
rect 1814 280 1866 332
rect 2734 280 2786 332
rect 66 416 118 468
rect 342 416 394 468
rect 618 416 670 468
rect 986 416 1038 468
rect 1630 416 1682 468
rect 2550 416 2602 468
rect 388 552 440 604
rect 2412 552 2464 604
rect 1722 688 1774 740
rect 710 892 762 944
<< via2 >>
rect 156 74 212 130
rect 2732 74 2788 130
rect 64 210 120 266
rect 1076 210 1132 266
rect 2548 210 2604 266
rect 340 346 396 402
rect 984 346 1040 402
rect 1812 346 1868 402
rect 248 482 304 538
rect 616 482 672 538
rect 386 618 442 674
rect 1398 618 1454 674
rect 1720 618 1776 674
rect 1582 754 1638 810
rect 1628 754 1684 810
rect 156 890 212 946
rect 708 890 764 946
<< viali >>
rect 1087 221 1121 255
rect 75 425 109 459
rect 351 425 385 459
rect 627 425 661 459
rect 995 425 1029 459
rect 1639 425 1673 459
rect 2559 425 2593 459
rect 719 901 753 935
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
use wc_xnor2_tg xnor
timestamp 1
transform 1 0 1196 0 1 0
box 0 0 920 1088
use wc_xor2_tg xor
timestamp 1
transform 1 0 2116 0 1 0
box 0 0 920 1088
<< labels >>
flabel metal2 s 1398 609 1454 683 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel metal2 s 1582 745 1638 819 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel metal2 s 170 0 198 28 0 FreeSans 200 0 0 0 CI
port 3 nsew signal input
flabel metal2 s 170 1060 198 1088 0 FreeSans 200 0 0 0 CO
port 4 nsew signal output
flabel metal2 s 2412 546 2464 610 0 FreeSans 200 0 0 0 S
port 5 nsew signal output
flabel metal1 s 0 -48 3036 48 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground inout abutment
flabel metal1 s 0 1040 3036 1136 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power inout abutment
<< properties >>
string FIXED_BBOX 0 0 3036 1088
string LEFclass BLOCK
<< end >>
