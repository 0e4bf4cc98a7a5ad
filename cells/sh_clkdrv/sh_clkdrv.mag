magic
tech sky130A
magscale 1 2
timestamp 1797811394
<< checkpaint >>
rect -1260 -1288 2548 1968
<< nwell >>
rect 0 340 1288 680
<< pwell >>
rect 0 0 1288 340
<< nmos >>
rect 123 63 153 147
rect 215 63 245 147
rect 307 63 337 147
rect 399 63 429 147
rect 491 63 521 147
rect 583 63 613 147
rect 675 63 705 147
rect 767 63 797 147
rect 859 63 889 147
rect 951 63 981 147
rect 1043 63 1073 147
rect 1135 63 1165 147
<< pmos >>
rect 123 473 153 617
rect 215 473 245 617
rect 307 473 337 617
rect 399 473 429 617
rect 491 473 521 617
rect 583 473 613 617
rect 675 473 705 617
rect 767 473 797 617
rect 859 473 889 617
rect 951 473 981 617
rect 1043 473 1073 617
rect 1135 473 1165 617
<< ndiff >>
rect 63 122 123 147
rect 63 88 75 122
rect 109 88 123 122
rect 63 63 123 88
rect 153 122 215 147
rect 153 88 167 122
rect 201 88 215 122
rect 153 63 215 88
rect 245 122 307 147
rect 245 88 259 122
rect 293 88 307 122
rect 245 63 307 88
rect 337 122 399 147
rect 337 88 351 122
rect 385 88 399 122
rect 337 63 399 88
rect 429 122 491 147
rect 429 88 443 122
rect 477 88 491 122
rect 429 63 491 88
rect 521 122 583 147
rect 521 88 535 122
rect 569 88 583 122
rect 521 63 583 88
rect 613 122 675 147
rect 613 88 627 122
rect 661 88 675 122
rect 613 63 675 88
rect 705 122 767 147
rect 705 88 719 122
rect 753 88 767 122
rect 705 63 767 88
rect 797 122 859 147
rect 797 88 811 122
rect 845 88 859 122
rect 797 63 859 88
rect 889 122 951 147
rect 889 88 903 122
rect 937 88 951 122
rect 889 63 951 88
rect 981 122 1043 147
rect 981 88 995 122
rect 1029 88 1043 122
rect 981 63 1043 88
rect 1073 122 1135 147
rect 1073 88 1087 122
rect 1121 88 1135 122
rect 1073 63 1135 88
rect 1165 122 1225 147
rect 1165 88 1179 122
rect 1213 88 1225 122
rect 1165 63 1225 88
<< pdiff >>
rect 63 592 123 617
rect 63 558 75 592
rect 109 558 123 592
rect 63 473 123 558
rect 153 592 215 617
rect 153 558 167 592
rect 201 558 215 592
rect 153 473 215 558
rect 245 592 307 617
rect 245 558 259 592
rect 293 558 307 592
rect 245 473 307 558
rect 337 592 399 617
rect 337 558 351 592
rect 385 558 399 592
rect 337 473 399 558
rect 429 592 491 617
rect 429 558 443 592
rect 477 558 491 592
rect 429 473 491 558
rect 521 592 583 617
rect 521 558 535 592
rect 569 558 583 592
rect 521 473 583 558
rect 613 592 675 617
rect 613 558 627 592
rect 661 558 675 592
rect 613 473 675 558
rect 705 592 767 617
rect 705 558 719 592
rect 753 558 767 592
rect 705 473 767 558
rect 797 592 859 617
rect 797 558 811 592
rect 845 558 859 592
rect 797 473 859 558
rect 889 592 951 617
rect 889 558 903 592
rect 937 558 951 592
rect 889 473 951 558
rect 981 592 1043 617
rect 981 558 995 592
rect 1029 558 1043 592
rect 981 473 1043 558
rect 1073 592 1135 617
rect 1073 558 1087 592
rect 1121 558 1135 592
rect 1073 473 1135 558
rect 1165 592 1225 617
rect 1165 558 1179 592
rect 1213 558 1225 592
rect 1165 473 1225 558
<< ndiffc >>
rect 75 88 109 122
rect 167 88 201 122
rect 259 88 293 122
rect 351 88 385 122
rect 443 88 477 122
rect 535 88 569 122
rect 627 88 661 122
rect 719 88 753 122
rect 811 88 845 122
rect 903 88 937 122
rect 995 88 1029 122
rect 1087 88 1121 122
rect 1179 88 1213 122
<< pdiffc >>
rect 75 558 109 592
rect 167 558 201 592
rect 259 558 293 592
rect 351 558 385 592
rect 443 558 477 592
rect 535 558 569 592
rect 627 558 661 592
rect 719 558 753 592
rect 811 558 845 592
rect 903 558 937 592
rect 995 558 1029 592
rect 1087 558 1121 592
rect 1179 558 1213 592
<< poly >>
rect 123 617 153 643
rect 215 617 245 643
rect 307 617 337 643
rect 399 617 429 643
rect 491 617 521 643
rect 583 617 613 643
rect 675 617 705 643
rect 767 617 797 643
rect 859 617 889 643
rect 951 617 981 643
rect 1043 617 1073 643
rect 1135 617 1165 643
rect 123 435 153 473
rect 59 425 153 435
rect 59 391 75 425
rect 109 391 153 425
rect 59 381 153 391
rect 215 333 245 473
rect 307 333 337 473
rect 151 323 337 333
rect 151 289 167 323
rect 201 289 337 323
rect 151 279 337 289
rect 59 221 153 231
rect 59 187 75 221
rect 109 187 153 221
rect 59 177 153 187
rect 123 147 153 177
rect 215 147 245 279
rect 307 147 337 279
rect 399 333 429 473
rect 491 333 521 473
rect 583 333 613 473
rect 675 333 705 473
rect 399 323 705 333
rect 399 289 535 323
rect 569 289 705 323
rect 399 279 705 289
rect 399 147 429 279
rect 491 147 521 279
rect 583 147 613 279
rect 675 147 705 279
rect 767 435 797 473
rect 859 435 889 473
rect 951 435 981 473
rect 1043 435 1073 473
rect 767 425 1073 435
rect 767 391 903 425
rect 937 391 1073 425
rect 767 381 1073 391
rect 1135 435 1165 473
rect 1135 425 1229 435
rect 1135 391 1179 425
rect 1213 391 1229 425
rect 1135 381 1229 391
rect 767 147 797 381
rect 859 147 889 381
rect 951 147 981 381
rect 1043 147 1073 381
rect 1135 221 1229 231
rect 1135 187 1179 221
rect 1213 187 1229 221
rect 1135 177 1229 187
rect 1135 147 1165 177
rect 123 37 153 63
rect 215 37 245 63
rect 307 37 337 63
rect 399 37 429 63
rect 491 37 521 63
rect 583 37 613 63
rect 675 37 705 63
rect 767 37 797 63
rect 859 37 889 63
rect 951 37 981 63
rect 1043 37 1073 63
rect 1135 37 1165 63
<< polycont >>
rect 75 391 109 425
rect 167 289 201 323
rect 75 187 109 221
rect 535 289 569 323
rect 903 391 937 425
rect 1179 391 1213 425
rect 1179 187 1213 221
<< locali >>
rect 0 663 29 697
rect 63 663 1041 697
rect 1075 663 1288 697
rect 75 592 109 663
rect 75 425 109 558
rect 167 592 201 663
rect 167 542 201 558
rect 259 592 293 608
rect 59 391 75 425
rect 109 391 125 425
rect 151 289 167 323
rect 201 289 217 323
rect 259 289 293 558
rect 351 592 385 663
rect 351 542 385 558
rect 443 592 477 608
rect 443 542 477 558
rect 535 592 569 663
rect 535 542 569 558
rect 627 592 661 608
rect 627 425 661 558
rect 719 592 753 663
rect 719 542 753 558
rect 811 592 845 608
rect 811 542 845 558
rect 903 592 937 663
rect 903 542 937 558
rect 995 592 1029 608
rect 995 542 1029 558
rect 1087 592 1121 663
rect 1087 542 1121 558
rect 1179 592 1213 663
rect 1179 425 1213 558
rect 627 391 903 425
rect 937 391 953 425
rect 1163 391 1179 425
rect 1213 391 1229 425
rect 519 289 535 323
rect 569 289 585 323
rect 259 255 569 289
rect 59 187 75 221
rect 109 187 125 221
rect 75 122 109 187
rect 75 17 109 88
rect 167 122 201 138
rect 167 17 201 88
rect 259 122 293 255
rect 259 72 293 88
rect 351 122 385 138
rect 351 17 385 88
rect 443 122 477 138
rect 443 72 477 88
rect 535 122 569 138
rect 535 17 569 88
rect 627 122 661 391
rect 1163 187 1179 221
rect 1213 187 1229 221
rect 627 72 661 88
rect 719 122 753 138
rect 719 17 753 88
rect 811 122 845 138
rect 811 72 845 88
rect 903 122 937 138
rect 903 17 937 88
rect 995 122 1029 138
rect 995 72 1029 88
rect 1087 122 1121 138
rect 1087 17 1121 88
rect 1179 122 1213 187
rect 1179 17 1213 88
rect 0 -17 29 17
rect 63 -17 1041 17
rect 1075 -17 1288 17
<< viali >>
rect 29 663 63 697
rect 1041 663 1075 697
rect 167 289 201 323
rect 443 558 477 592
rect 811 558 845 592
rect 995 558 1029 592
rect 443 88 477 122
rect 811 88 845 122
rect 995 88 1029 122
rect 29 -17 63 17
rect 1041 -17 1075 17
<< metal1 >>
rect 14 654 20 706
rect 72 654 78 706
rect 1026 654 1032 706
rect 1084 654 1090 706
rect 115 323 207 626
rect 115 289 167 323
rect 201 289 207 323
rect 115 54 207 289
rect 437 592 529 626
rect 437 558 443 592
rect 477 558 529 592
rect 437 122 529 558
rect 437 88 443 122
rect 477 88 529 122
rect 437 54 529 88
rect 805 592 897 626
rect 805 558 811 592
rect 845 558 897 592
rect 989 592 1035 604
rect 989 558 995 592
rect 1029 558 1035 592
rect 805 546 1035 558
rect 805 530 1026 546
rect 805 122 897 530
rect 998 134 1026 530
rect 805 88 811 122
rect 845 88 897 122
rect 805 54 897 88
rect 989 122 1035 134
rect 989 88 995 122
rect 1029 88 1035 122
rect 989 76 1035 88
rect 14 -26 20 26
rect 72 -26 78 26
rect 1026 -26 1032 26
rect 1084 -26 1090 26
<< via1 >>
rect 20 697 72 706
rect 20 663 29 697
rect 29 663 63 697
rect 63 663 72 697
rect 20 654 72 663
rect 1032 697 1084 706
rect 1032 663 1041 697
rect 1041 663 1075 697
rect 1075 663 1084 697
rect 1032 654 1084 663
rect 20 17 72 26
rect 20 -17 29 17
rect 29 -17 63 17
rect 63 -17 72 17
rect 20 -26 72 -17
rect 1032 17 1084 26
rect 1032 -17 1041 17
rect 1041 -17 1075 17
rect 1075 -17 1084 17
rect 1032 -26 1084 -17
<< metal2 >>
rect 0 706 1288 708
rect 0 654 20 706
rect 72 654 1032 706
rect 1084 654 1288 706
rect 0 652 1288 654
rect 0 26 1288 28
rect 0 -26 20 26
rect 72 -26 1032 26
rect 1084 -26 1288 26
rect 0 -28 1288 -26
<< labels >>
flabel pwell 0 0 1288 340 0 FreeSans 160 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 0 340 1288 680 0 FreeSans 160 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal2 0 652 1288 708 0 FreeSans 160 0 0 0 VPWR
port 7 nsew power bidirectional
flabel metal2 0 -28 1288 28 0 FreeSans 160 0 0 0 VGND
port 4 nsew ground bidirectional
flabel metal1 437 54 529 626 0 FreeSans 160 0 0 0 CLK
port 2 nsew signal output
flabel metal1 115 54 207 626 0 FreeSans 160 0 0 0 CK
port 1 nsew signal input
flabel metal1 805 54 897 626 0 FreeSans 160 0 0 0 CLKB
port 3 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1288 680
string generator tech/draw.tcl from sh_clkdrv.tcl
string LEFclass CORE
string LEFsite shale
string LEFsymmetry X Y
<< end >>
