magic
tech sky130A
magscale 1 2
timestamp 1
<< metal1 >>
rect 0 -48 644 48
rect 152 416 216 468
rect 244 416 308 468
rect 428 416 492 468
rect 520 892 584 944
rect 0 1040 644 1136
<< metal2 >>
rect 170 0 198 442
rect 248 405 304 479
rect 432 405 488 479
rect 158 410 210 474
rect 250 410 302 474
rect 434 410 486 474
rect 156 881 212 955
rect 524 881 580 955
rect 526 886 578 950
rect 170 918 198 1088
<< metal3 >>
rect 243 409 309 475
rect 243 409 493 475
rect 427 409 493 475
rect 151 885 217 951
rect 151 885 585 951
rect 519 885 585 951
<< via1 >>
rect 158 416 210 468
rect 250 416 302 468
rect 434 416 486 468
rect 526 892 578 944
<< via2 >>
rect 248 414 304 470
rect 432 414 488 470
rect 156 890 212 946
rect 524 890 580 946
<< viali >>
rect 167 425 201 459
rect 259 425 293 459
rect 443 425 477 459
rect 535 901 569 935
use wc_tap tap
timestamp 1
transform 1 0 0 0 1 0
box 0 0 92 1088
use wc_inv_2 first
timestamp 1
transform 1 0 92 0 1 0
box 0 0 276 1088
use wc_inv_2 second
timestamp 1
transform 1 0 368 0 1 0
box 0 0 276 1088
<< labels >>
flabel metal2 s 170 0 198 28 0 FreeSans 200 0 0 0 CI
port 1 nsew signal input
flabel metal2 s 170 1060 198 1088 0 FreeSans 200 0 0 0 CO
port 2 nsew signal output
flabel metal1 s 0 -48 644 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground inout abutment
flabel metal1 s 0 1040 644 1136 0 FreeSans 200 0 0 0 VPWR
port 4 nsew power inout abutment
<< properties >>
string FIXED_BBOX 0 0 644 1088
string LEFclass BLOCK
<< end >>
