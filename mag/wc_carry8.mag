magic
tech sky130A
magscale 1 2
timestamp 1
<< metal1 >>
rect 0 -48 3036 48
rect 0 1040 3036 1136
rect 0 1040 3312 1136
rect 0 2128 3036 2224
rect 0 2128 3312 2224
rect 0 3216 3036 3312
rect 0 3216 3312 3312
rect 0 4304 3036 4400
rect 0 4304 3312 4400
rect 0 5392 3036 5488
rect 0 5392 3312 5488
rect 0 6480 3036 6576
rect 0 6480 3312 6576
rect 0 7568 3036 7664
rect 0 7568 3312 7664
rect 0 8656 644 8752
rect 0 8656 3312 8752
rect 0 9744 644 9840
<< metal2 >>
rect 170 0 198 28
rect 2412 546 2464 610
rect 1398 609 1454 683
rect 1582 745 1638 819
rect 1490 1357 1546 1431
rect 1950 1493 2006 1567
rect 2688 1566 2740 1630
rect 2412 2722 2464 2786
rect 1398 2785 1454 2859
rect 1582 2921 1638 2995
rect 1490 3533 1546 3607
rect 1950 3669 2006 3743
rect 2688 3742 2740 3806
rect 2412 4898 2464 4962
rect 1398 4961 1454 5035
rect 1582 5097 1638 5171
rect 1490 5709 1546 5783
rect 1950 5845 2006 5919
rect 2688 5918 2740 5982
rect 2412 7074 2464 7138
rect 1398 7137 1454 7211
rect 1582 7273 1638 7347
rect 1490 7885 1546 7959
rect 1950 8021 2006 8095
rect 2688 8094 2740 8158
rect 170 9764 198 9792
use wc_slice_true bit0
timestamp 1
transform 1 0 0 0 1 0
box 0 0 3036 1088
use wc_slice_complement bit1
timestamp 1
transform 1 0 0 0 -1 2176
box 0 0 3312 1088
use wc_slice_true bit2
timestamp 1
transform 1 0 0 0 1 2176
box 0 0 3036 1088
use wc_slice_complement bit3
timestamp 1
transform 1 0 0 0 -1 4352
box 0 0 3312 1088
use wc_slice_true bit4
timestamp 1
transform 1 0 0 0 1 4352
box 0 0 3036 1088
use wc_slice_complement bit5
timestamp 1
transform 1 0 0 0 -1 6528
box 0 0 3312 1088
use wc_slice_true bit6
timestamp 1
transform 1 0 0 0 1 6528
box 0 0 3036 1088
use wc_slice_complement bit7
timestamp 1
transform 1 0 0 0 -1 8704
box 0 0 3312 1088
use wc_slice_driver driver
timestamp 1
transform 1 0 0 0 1 8704
box 0 0 644 1088
<< labels >>
flabel metal2 s 1398 609 1454 683 0 FreeSans 200 0 0 0 A[0]
port 1 nsew signal input
flabel metal2 s 1582 745 1638 819 0 FreeSans 200 0 0 0 B[0]
port 9 nsew signal input
flabel metal2 s 170 0 198 28 0 FreeSans 200 0 0 0 CI
port 17 nsew signal input
flabel metal2 s 2412 546 2464 610 0 FreeSans 200 0 0 0 S[0]
port 19 nsew signal output
flabel metal1 s 0 -48 3036 48 0 FreeSans 200 0 0 0 VGND
port 27 nsew ground inout
flabel metal1 s 0 1040 3036 1136 0 FreeSans 200 0 0 0 VPWR
port 28 nsew power inout
flabel metal2 s 1490 1357 1546 1431 0 FreeSans 200 0 0 0 A[1]
port 2 nsew signal input
flabel metal2 s 1950 1493 2006 1567 0 FreeSans 200 0 0 0 B[1]
port 10 nsew signal input
flabel metal2 s 2688 1566 2740 1630 0 FreeSans 200 0 0 0 S[1]
port 20 nsew signal output
flabel metal1 s 0 2128 3312 2224 0 FreeSans 200 0 0 0 VGND
port 27 nsew ground inout
flabel metal1 s 0 1040 3312 1136 0 FreeSans 200 0 0 0 VPWR
port 28 nsew power inout
flabel metal2 s 1398 2785 1454 2859 0 FreeSans 200 0 0 0 A[2]
port 3 nsew signal input
flabel metal2 s 1582 2921 1638 2995 0 FreeSans 200 0 0 0 B[2]
port 11 nsew signal input
flabel metal2 s 2412 2722 2464 2786 0 FreeSans 200 0 0 0 S[2]
port 21 nsew signal output
flabel metal1 s 0 2128 3036 2224 0 FreeSans 200 0 0 0 VGND
port 27 nsew ground inout
flabel metal1 s 0 3216 3036 3312 0 FreeSans 200 0 0 0 VPWR
port 28 nsew power inout
flabel metal2 s 1490 3533 1546 3607 0 FreeSans 200 0 0 0 A[3]
port 4 nsew signal input
flabel metal2 s 1950 3669 2006 3743 0 FreeSans 200 0 0 0 B[3]
port 12 nsew signal input
flabel metal2 s 2688 3742 2740 3806 0 FreeSans 200 0 0 0 S[3]
port 22 nsew signal output
flabel metal1 s 0 4304 3312 4400 0 FreeSans 200 0 0 0 VGND
port 27 nsew ground inout
flabel metal1 s 0 3216 3312 3312 0 FreeSans 200 0 0 0 VPWR
port 28 nsew power inout
flabel metal2 s 1398 4961 1454 5035 0 FreeSans 200 0 0 0 A[4]
port 5 nsew signal input
flabel metal2 s 1582 5097 1638 5171 0 FreeSans 200 0 0 0 B[4]
port 13 nsew signal input
flabel metal2 s 2412 4898 2464 4962 0 FreeSans 200 0 0 0 S[4]
port 23 nsew signal output
flabel metal1 s 0 4304 3036 4400 0 FreeSans 200 0 0 0 VGND
port 27 nsew ground inout
flabel metal1 s 0 5392 3036 5488 0 FreeSans 200 0 0 0 VPWR
port 28 nsew power inout
flabel metal2 s 1490 5709 1546 5783 0 FreeSans 200 0 0 0 A[5]
port 6 nsew signal input
flabel metal2 s 1950 5845 2006 5919 0 FreeSans 200 0 0 0 B[5]
port 14 nsew signal input
flabel metal2 s 2688 5918 2740 5982 0 FreeSans 200 0 0 0 S[5]
port 24 nsew signal output
flabel metal1 s 0 6480 3312 6576 0 FreeSans 200 0 0 0 VGND
port 27 nsew ground inout
flabel metal1 s 0 5392 3312 5488 0 FreeSans 200 0 0 0 VPWR
port 28 nsew power inout
flabel metal2 s 1398 7137 1454 7211 0 FreeSans 200 0 0 0 A[6]
port 7 nsew signal input
flabel metal2 s 1582 7273 1638 7347 0 FreeSans 200 0 0 0 B[6]
port 15 nsew signal input
flabel metal2 s 2412 7074 2464 7138 0 FreeSans 200 0 0 0 S[6]
port 25 nsew signal output
flabel metal1 s 0 6480 3036 6576 0 FreeSans 200 0 0 0 VGND
port 27 nsew ground inout
flabel metal1 s 0 7568 3036 7664 0 FreeSans 200 0 0 0 VPWR
port 28 nsew power inout
flabel metal2 s 1490 7885 1546 7959 0 FreeSans 200 0 0 0 A[7]
port 8 nsew signal input
flabel metal2 s 1950 8021 2006 8095 0 FreeSans 200 0 0 0 B[7]
port 16 nsew signal input
flabel metal2 s 2688 8094 2740 8158 0 FreeSans 200 0 0 0 S[7]
port 26 nsew signal output
flabel metal1 s 0 8656 3312 8752 0 FreeSans 200 0 0 0 VGND
port 27 nsew ground inout
flabel metal1 s 0 7568 3312 7664 0 FreeSans 200 0 0 0 VPWR
port 28 nsew power inout
flabel metal2 s 170 9764 198 9792 0 FreeSans 200 0 0 0 CO
port 18 nsew signal output
flabel metal1 s 0 8656 644 8752 0 FreeSans 200 0 0 0 VGND
port 27 nsew ground inout
flabel metal1 s 0 9744 644 9840 0 FreeSans 200 0 0 0 VPWR
port 28 nsew power inout
<< properties >>
string FIXED_BBOX 0 0 3312 9792
string LEFclass BLOCK
<< end >>
