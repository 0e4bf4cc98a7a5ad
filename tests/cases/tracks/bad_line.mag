magic
tech sky130A
magscale 1 2
timestamp 1797711564
<< checkpaint >>
rect -1260 -1288 1444 1832
<< nwell >>
rect 0 272 184 544
<< pwell >>
rect 0 0 184 272
<< psubdiff >>
rect 63 122 121 147
rect 63 88 75 122
rect 109 88 121 122
rect 63 63 121 88
<< nsubdiff >>
rect 63 456 121 481
rect 63 422 75 456
rect 109 422 121 456
rect 63 397 121 422
<< psubdiffcont >>
rect 75 88 109 122
<< nsubdiffcont >>
rect 75 422 109 456
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 184 561
rect 75 456 109 527
rect 75 406 109 422
rect 75 122 109 138
rect 75 17 109
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 184 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 29 -17 63 17
rect 121 -17 155 17
<< metal1 >>
rect 14 518 20 570
rect 72 518 78 570
rect 106 518 112 570
rect 164 518 170 570
rect 14 -26 20 26
rect 72 -26 78 26
rect 106 -26 112 26
rect 164 -26 170 26
<< via1 >>
rect 20 561 72 570
rect 20 527 29 561
rect 29 527 63 561
rect 63 527 72 561
rect 20 518 72 527
rect 112 561 164 570
rect 112 527 121 561
rect 121 527 155 561
rect 155 527 164 561
rect 112 518 164 527
rect 20 17 72 26
rect 20 -17 29 17
rect 29 -17 63 17
rect 63 -17 72 17
rect 20 -26 72 -17
rect 112 17 164 26
rect 112 -17 121 17
rect 121 -17 155 17
rect 155 -17 164 17
rect 112 -26 164 -17
<< metal2 >>
rect 0 570 184 572
rect 0 518 20 570
rect 72 518 112 570
rect 164 518 184 570
rect 0 516 184 518
rect 0 26 184 28
rect 0 -26 20 26
rect 72 -26 112 26
rect 164 -26 184 26
rect 0 -28 184 -26
<< labels >>
flabel metal2 0 -28 184 28 0 FreeSans 160 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal2 0 516 184 572 0 FreeSans 160 0 0 0 VPWR
port 2 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 184 544
string generator tech/draw.tcl from sh_tap.tcl
string LEFclass CORE WELLTAP
string LEFsite shale
string LEFsymmetry X Y
<< end >>
