magic
tech sky130A
magscale 1 2
timestamp 1
<< metal1 >>
rect 0 -48 3036 48
rect 0 1040 3036 1136
rect 0 1040 3312 1136
rect 0 2128 3312 2224
<< metal2 >>
rect 170 0 198 28
rect 2412 546 2464 610
rect 1398 609 1454 683
rect 1582 745 1638 819
rect 1490 1357 1546 1431
rect 1950 1493 2006 1567
rect 2688 1566 2740 1630
rect 170 2148 198 2176
use wc_slice_true bit0
timestamp 1
transform 1 0 0 0 1 0
box 0 0 3036 1088
use wc_slice_complement bit1
timestamp 1
transform 1 0 0 0 -1 2176
box 0 0 3312 1088
<< labels >>
flabel metal2 s 1398 609 1454 683 0 FreeSans 200 0 0 0 A[0]
port 1 nsew signal input
flabel metal2 s 1582 745 1638 819 0 FreeSans 200 0 0 0 B[0]
port 3 nsew signal input
flabel metal2 s 170 0 198 28 0 FreeSans 200 0 0 0 CI
port 5 nsew signal input
flabel metal2 s 2412 546 2464 610 0 FreeSans 200 0 0 0 S[0]
port 7 nsew signal output
flabel metal1 s 0 -48 3036 48 0 FreeSans 200 0 0 0 VGND
port 9 nsew ground inout
flabel metal1 s 0 1040 3036 1136 0 FreeSans 200 0 0 0 VPWR
port 10 nsew power inout
flabel metal2 s 1490 1357 1546 1431 0 FreeSans 200 0 0 0 A[1]
port 2 nsew signal input
flabel metal2 s 1950 1493 2006 1567 0 FreeSans 200 0 0 0 B[1]
port 4 nsew signal input
flabel metal2 s 170 2148 198 2176 0 FreeSans 200 0 0 0 CO
port 6 nsew signal output
flabel metal2 s 2688 1566 2740 1630 0 FreeSans 200 0 0 0 S[1]
port 8 nsew signal output
flabel metal1 s 0 2128 3312 2224 0 FreeSans 200 0 0 0 VGND
port 9 nsew ground inout
flabel metal1 s 0 1040 3312 1136 0 FreeSans 200 0 0 0 VPWR
port 10 nsew power inout
<< properties >>
string FIXED_BBOX 0 0 3312 2176
string LEFclass BLOCK
<< end >>
