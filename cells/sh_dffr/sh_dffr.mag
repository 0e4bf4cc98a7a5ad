magic
tech sky130A
magscale 1 2
timestamp 1797758326
<< checkpaint >>
rect -1260 -1288 3008 1968
<< nwell >>
rect 0 340 1748 680
<< pwell >>
rect 0 0 1748 340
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
rect 1227 63 1257 147
rect 1319 63 1349 147
rect 1411 63 1441 147
rect 1503 63 1533 147
rect 1595 63 1625 147
<< pmos >>
rect 123 533 153 617
rect 215 533 245 617
rect 307 533 337 617
rect 399 533 429 617
rect 491 533 521 617
rect 583 533 613 617
rect 675 533 705 617
rect 767 533 797 617
rect 859 533 889 617
rect 951 533 981 617
rect 1043 533 1073 617
rect 1135 533 1165 617
rect 1227 533 1257 617
rect 1319 533 1349 617
rect 1411 533 1441 617
rect 1503 533 1533 617
rect 1595 533 1625 617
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
rect 337 63 399 147
rect 429 122 491 147
rect 429 88 443 122
rect 477 88 491 122
rect 429 63 491 88
rect 521 63 583 147
rect 613 122 675 147
rect 613 88 627 122
rect 661 88 675 122
rect 613 63 675 88
rect 705 122 767 147
rect 705 88 719 122
rect 753 88 767 122
rect 705 63 767 88
rect 797 63 859 147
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
rect 1165 122 1227 147
rect 1165 88 1179 122
rect 1213 88 1227 122
rect 1165 63 1227 88
rect 1257 122 1319 147
rect 1257 88 1271 122
rect 1305 88 1319 122
rect 1257 63 1319 88
rect 1349 122 1411 147
rect 1349 88 1363 122
rect 1397 88 1411 122
rect 1349 63 1411 88
rect 1441 122 1503 147
rect 1441 88 1455 122
rect 1489 88 1503 122
rect 1441 63 1503 88
rect 1533 122 1595 147
rect 1533 88 1547 122
rect 1581 88 1595 122
rect 1533 63 1595 88
rect 1625 122 1685 147
rect 1625 88 1639 122
rect 1673 88 1685 122
rect 1625 63 1685 88
<< pdiff >>
rect 63 592 123 617
rect 63 558 75 592
rect 109 558 123 592
rect 63 533 123 558
rect 153 592 215 617
rect 153 558 167 592
rect 201 558 215 592
rect 153 533 215 558
rect 245 592 307 617
rect 245 558 259 592
rect 293 558 307 592
rect 245 533 307 558
rect 337 533 399 617
rect 429 592 491 617
rect 429 558 443 592
rect 477 558 491 592
rect 429 533 491 558
rect 521 592 583 617
rect 521 558 535 592
rect 569 558 583 592
rect 521 533 583 558
rect 613 592 675 617
rect 613 558 627 592
rect 661 558 675 592
rect 613 533 675 558
rect 705 533 767 617
rect 797 592 859 617
rect 797 558 811 592
rect 845 558 859 592
rect 797 533 859 558
rect 889 592 951 617
rect 889 558 903 592
rect 937 558 951 592
rect 889 533 951 558
rect 981 592 1043 617
rect 981 558 995 592
rect 1029 558 1043 592
rect 981 533 1043 558
rect 1073 592 1135 617
rect 1073 558 1087 592
rect 1121 558 1135 592
rect 1073 533 1135 558
rect 1165 592 1227 617
rect 1165 558 1179 592
rect 1213 558 1227 592
rect 1165 533 1227 558
rect 1257 592 1319 617
rect 1257 558 1271 592
rect 1305 558 1319 592
rect 1257 533 1319 558
rect 1349 533 1411 617
rect 1441 592 1503 617
rect 1441 558 1455 592
rect 1489 558 1503 592
rect 1441 533 1503 558
rect 1533 592 1595 617
rect 1533 558 1547 592
rect 1581 558 1595 592
rect 1533 533 1595 558
rect 1625 592 1685 617
rect 1625 558 1639 592
rect 1673 558 1685 592
rect 1625 533 1685 558
<< ndiffc >>
rect 75 88 109 122
rect 167 88 201 122
rect 259 88 293 122
rect 443 88 477 122
rect 627 88 661 122
rect 719 88 753 122
rect 903 88 937 122
rect 995 88 1029 122
rect 1087 88 1121 122
rect 1179 88 1213 122
rect 1271 88 1305 122
rect 1363 88 1397 122
rect 1455 88 1489 122
rect 1547 88 1581 122
rect 1639 88 1673 122
<< pdiffc >>
rect 75 558 109 592
rect 167 558 201 592
rect 259 558 293 592
rect 443 558 477 592
rect 535 558 569 592
rect 627 558 661 592
rect 811 558 845 592
rect 903 558 937 592
rect 995 558 1029 592
rect 1087 558 1121 592
rect 1179 558 1213 592
rect 1271 558 1305 592
rect 1455 558 1489 592
rect 1547 558 1581 592
rect 1639 558 1673 592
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
rect 1227 617 1257 643
rect 1319 617 1349 643
rect 1411 617 1441 643
rect 1503 617 1533 643
rect 1595 617 1625 643
rect 123 333 153 533
rect 215 435 245 533
rect 197 425 263 435
rect 197 391 213 425
rect 247 391 263 425
rect 197 381 263 391
rect 307 333 337 533
rect 399 435 429 533
rect 381 425 447 435
rect 381 391 397 425
rect 431 391 447 425
rect 381 381 447 391
rect 491 333 521 533
rect 583 333 613 533
rect 105 323 171 333
rect 105 289 121 323
rect 155 289 171 323
rect 105 279 171 289
rect 243 323 337 333
rect 243 289 259 323
rect 293 289 337 323
rect 243 279 337 289
rect 427 323 521 333
rect 427 289 443 323
rect 477 289 521 323
rect 427 279 521 289
rect 565 323 631 333
rect 565 289 581 323
rect 615 289 631 323
rect 565 279 631 289
rect 59 221 153 231
rect 59 187 75 221
rect 109 187 153 221
rect 59 177 153 187
rect 197 221 263 231
rect 197 187 213 221
rect 247 187 263 221
rect 197 177 263 187
rect 123 147 153 177
rect 215 147 245 177
rect 307 147 337 279
rect 381 221 447 231
rect 381 187 397 221
rect 431 187 447 221
rect 381 177 447 187
rect 399 147 429 177
rect 491 147 521 279
rect 583 147 613 279
rect 675 231 705 533
rect 767 333 797 533
rect 859 435 889 533
rect 841 425 907 435
rect 841 391 857 425
rect 891 391 907 425
rect 841 381 907 391
rect 749 323 815 333
rect 749 289 765 323
rect 799 289 815 323
rect 749 279 815 289
rect 657 221 723 231
rect 657 187 673 221
rect 707 187 723 221
rect 657 177 723 187
rect 675 147 705 177
rect 767 147 797 279
rect 859 147 889 381
rect 951 333 981 533
rect 1043 435 1073 533
rect 1135 435 1165 533
rect 1227 435 1257 533
rect 1043 425 1165 435
rect 1043 391 1087 425
rect 1121 391 1165 425
rect 1043 381 1165 391
rect 1209 425 1275 435
rect 1209 391 1225 425
rect 1259 391 1275 425
rect 1209 381 1275 391
rect 933 323 999 333
rect 933 289 949 323
rect 983 289 999 323
rect 933 279 999 289
rect 933 221 999 231
rect 933 187 949 221
rect 983 187 999 221
rect 933 177 999 187
rect 951 147 981 177
rect 1043 147 1073 381
rect 1135 147 1165 381
rect 1319 333 1349 533
rect 1411 435 1441 533
rect 1393 425 1459 435
rect 1393 391 1409 425
rect 1443 391 1459 425
rect 1393 381 1459 391
rect 1301 323 1367 333
rect 1301 289 1317 323
rect 1351 289 1367 323
rect 1301 279 1367 289
rect 1209 221 1275 231
rect 1209 187 1225 221
rect 1259 187 1275 221
rect 1209 177 1275 187
rect 1227 147 1257 177
rect 1319 147 1349 279
rect 1411 147 1441 381
rect 1503 333 1533 533
rect 1595 435 1625 533
rect 1595 425 1689 435
rect 1595 391 1639 425
rect 1673 391 1689 425
rect 1595 381 1689 391
rect 1503 323 1597 333
rect 1503 289 1547 323
rect 1581 289 1597 323
rect 1503 279 1597 289
rect 1503 147 1533 279
rect 1595 221 1689 231
rect 1595 187 1639 221
rect 1673 187 1689 221
rect 1595 177 1689 187
rect 1595 147 1625 177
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
rect 1227 37 1257 63
rect 1319 37 1349 63
rect 1411 37 1441 63
rect 1503 37 1533 63
rect 1595 37 1625 63
<< polycont >>
rect 213 391 247 425
rect 397 391 431 425
rect 121 289 155 323
rect 259 289 293 323
rect 443 289 477 323
rect 581 289 615 323
rect 75 187 109 221
rect 213 187 247 221
rect 397 187 431 221
rect 857 391 891 425
rect 765 289 799 323
rect 673 187 707 221
rect 1087 391 1121 425
rect 1225 391 1259 425
rect 949 289 983 323
rect 949 187 983 221
rect 1409 391 1443 425
rect 1317 289 1351 323
rect 1225 187 1259 221
rect 1639 391 1673 425
rect 1547 289 1581 323
rect 1639 187 1673 221
<< locali >>
rect 0 663 29 697
rect 63 663 949 697
rect 983 663 1685 697
rect 1719 663 1748 697
rect 75 592 109 663
rect 75 493 109 558
rect 29 459 109 493
rect 167 592 201 608
rect 167 493 201 558
rect 259 592 293 608
rect 443 592 477 663
rect 293 558 351 592
rect 259 542 293 558
rect 443 542 477 558
rect 535 592 569 608
rect 535 493 569 558
rect 627 592 661 663
rect 811 592 845 608
rect 799 558 811 592
rect 627 542 661 558
rect 811 542 845 558
rect 903 592 937 608
rect 903 493 937 558
rect 995 592 1029 663
rect 995 542 1029 558
rect 1087 592 1121 608
rect 1087 493 1121 558
rect 1179 592 1213 663
rect 1179 542 1213 558
rect 1271 592 1305 608
rect 1455 592 1489 663
rect 1305 558 1317 592
rect 1271 542 1305 558
rect 1455 542 1489 558
rect 1547 592 1581 608
rect 1547 493 1581 558
rect 259 459 443 493
rect 535 459 581 493
rect 615 459 937 493
rect 1075 459 1443 493
rect 1535 459 1581 493
rect 1639 592 1673 663
rect 29 357 63 459
rect 259 425 293 459
rect 1409 425 1443 459
rect 1639 425 1673 558
rect 197 391 213 425
rect 247 391 293 425
rect 381 391 397 425
rect 431 391 857 425
rect 891 391 907 425
rect 1071 391 1087 425
rect 1121 391 1133 425
rect 1209 391 1225 425
rect 1259 391 1275 425
rect 1393 391 1409 425
rect 1443 391 1459 425
rect 1623 391 1639 425
rect 1673 391 1689 425
rect 1225 357 1259 391
rect 29 323 155 357
rect 983 323 1259 357
rect 105 289 121 323
rect 155 289 171 323
rect 243 289 259 323
rect 293 289 309 323
rect 427 289 443 323
rect 477 289 493 323
rect 565 289 581 323
rect 615 289 631 323
rect 749 289 765 323
rect 799 289 815 323
rect 933 289 949 323
rect 983 289 999 323
rect 1301 289 1317 323
rect 1351 289 1367 323
rect 1531 289 1547 323
rect 1581 289 1597 323
rect 385 255 477 289
rect 581 255 673 289
rect 1317 255 1685 289
rect 59 187 75 221
rect 109 187 125 221
rect 197 187 213 221
rect 247 187 259 221
rect 381 187 397 221
rect 431 187 443 221
rect 477 187 673 221
rect 707 187 723 221
rect 903 187 949 221
rect 983 187 999 221
rect 1075 187 1121 221
rect 75 122 109 187
rect 75 17 109 88
rect 167 122 201 138
rect 167 72 201 88
rect 259 122 293 138
rect 443 122 477 138
rect 627 122 661 138
rect 293 88 351 122
rect 615 88 627 122
rect 259 72 293 88
rect 443 17 477 88
rect 627 72 661 88
rect 719 122 753 138
rect 903 122 937 187
rect 753 88 765 122
rect 719 72 753 88
rect 903 17 937 88
rect 995 122 1029 138
rect 995 17 1029 88
rect 1087 122 1121 187
rect 1087 72 1121 88
rect 1179 187 1225 221
rect 1259 187 1275 221
rect 1351 187 1397 221
rect 1535 187 1581 221
rect 1623 187 1639 221
rect 1673 187 1689 221
rect 1179 122 1213 187
rect 1179 17 1213 88
rect 1271 122 1305 138
rect 1271 17 1305 88
rect 1363 122 1397 187
rect 1363 72 1397 88
rect 1455 122 1489 138
rect 1455 17 1489 88
rect 1547 122 1581 187
rect 1547 72 1581 88
rect 1639 122 1673 187
rect 1639 17 1673 88
rect 0 -17 29 17
rect 63 -17 949 17
rect 983 -17 1685 17
rect 1719 -17 1748 17
<< viali >>
rect 29 663 63 697
rect 949 663 983 697
rect 1685 663 1719 697
rect 351 558 385 592
rect 765 558 799 592
rect 1317 558 1351 592
rect 167 459 201 493
rect 443 459 477 493
rect 581 459 615 493
rect 1041 459 1075 493
rect 1501 459 1535 493
rect 857 391 891 425
rect 1133 391 1167 425
rect 259 323 293 357
rect 949 323 983 357
rect 765 289 799 323
rect 351 255 385 289
rect 673 255 707 289
rect 1685 255 1719 289
rect 259 187 293 221
rect 443 187 477 221
rect 1041 187 1075 221
rect 167 88 201 122
rect 351 88 385 122
rect 581 88 615 122
rect 765 88 799 122
rect 1317 187 1351 221
rect 1501 187 1535 221
rect 29 -17 63 17
rect 949 -17 983 17
rect 1685 -17 1719 17
<< metal1 >>
rect 14 654 20 706
rect 72 654 78 706
rect 934 654 940 706
rect 992 654 998 706
rect 1670 654 1676 706
rect 1728 654 1734 706
rect 345 592 391 604
rect 345 558 351 592
rect 385 558 391 592
rect 345 546 391 558
rect 161 493 207 505
rect 161 459 167 493
rect 201 459 207 493
rect 161 447 207 459
rect 170 236 198 447
rect 250 366 302 372
rect 250 308 302 314
rect 354 301 382 546
rect 483 505 529 626
rect 759 592 805 604
rect 759 576 765 592
rect 756 570 765 576
rect 799 576 805 592
rect 799 570 808 576
rect 756 512 808 518
rect 437 493 529 505
rect 437 459 443 493
rect 477 459 529 493
rect 437 447 529 459
rect 575 493 621 505
rect 575 459 581 493
rect 615 459 621 493
rect 575 447 621 459
rect 345 289 391 301
rect 345 255 351 289
rect 385 255 391 289
rect 345 243 391 255
rect 158 230 210 236
rect 158 172 210 178
rect 250 230 302 236
rect 250 172 302 178
rect 161 122 207 172
rect 354 134 382 243
rect 483 233 529 447
rect 584 372 612 447
rect 851 425 897 626
rect 851 391 857 425
rect 891 391 897 425
rect 572 366 624 372
rect 572 308 624 314
rect 756 366 808 372
rect 756 308 765 314
rect 437 221 529 233
rect 437 187 443 221
rect 477 187 529 221
rect 437 175 529 187
rect 161 88 167 122
rect 201 88 207 122
rect 161 76 207 88
rect 345 122 391 134
rect 345 88 351 122
rect 385 88 391 122
rect 345 76 391 88
rect 483 54 529 175
rect 584 134 612 308
rect 664 298 716 304
rect 759 289 765 308
rect 799 308 808 314
rect 799 289 805 308
rect 759 277 805 289
rect 664 240 716 246
rect 851 236 897 391
rect 952 369 980 654
rect 1035 493 1081 505
rect 1035 459 1041 493
rect 1075 459 1081 493
rect 1035 447 1081 459
rect 943 357 989 369
rect 943 323 949 357
rect 983 323 989 357
rect 943 311 989 323
rect 848 230 900 236
rect 1044 233 1072 447
rect 1127 425 1173 626
rect 1311 592 1357 604
rect 1311 558 1317 592
rect 1351 558 1357 592
rect 1311 546 1357 558
rect 1676 570 1728 576
rect 1127 391 1133 425
rect 1167 391 1173 425
rect 1127 304 1173 391
rect 1320 372 1348 546
rect 1676 512 1728 518
rect 1495 493 1541 505
rect 1495 459 1501 493
rect 1535 459 1541 493
rect 1495 447 1541 459
rect 1504 372 1532 447
rect 1308 366 1360 372
rect 1308 308 1360 314
rect 1492 366 1544 372
rect 1492 308 1544 314
rect 1124 298 1176 304
rect 1124 240 1176 246
rect 848 172 900 178
rect 1035 221 1081 233
rect 1035 187 1041 221
rect 1075 187 1081 221
rect 1035 175 1081 187
rect 756 162 808 168
rect 575 122 621 134
rect 575 88 581 122
rect 615 88 621 122
rect 756 104 765 110
rect 575 76 621 88
rect 759 88 765 104
rect 799 104 808 110
rect 799 88 805 104
rect 759 76 805 88
rect 851 54 897 172
rect 1127 54 1173 240
rect 1320 233 1348 308
rect 1504 233 1532 308
rect 1688 301 1716 512
rect 1679 289 1725 301
rect 1679 255 1685 289
rect 1719 255 1725 289
rect 1679 243 1725 255
rect 1311 221 1357 233
rect 1311 187 1317 221
rect 1351 187 1357 221
rect 1311 175 1357 187
rect 1495 221 1541 233
rect 1495 187 1501 221
rect 1535 187 1541 221
rect 1495 175 1541 187
rect 1688 168 1716 243
rect 1676 162 1728 168
rect 1676 104 1728 110
rect 14 -26 20 26
rect 72 -26 78 26
rect 934 -26 940 26
rect 992 -26 998 26
rect 1670 -26 1676 26
rect 1728 -26 1734 26
<< via1 >>
rect 20 697 72 706
rect 20 663 29 697
rect 29 663 63 697
rect 63 663 72 697
rect 20 654 72 663
rect 940 697 992 706
rect 940 663 949 697
rect 949 663 983 697
rect 983 663 992 697
rect 940 654 992 663
rect 1676 697 1728 706
rect 1676 663 1685 697
rect 1685 663 1719 697
rect 1719 663 1728 697
rect 1676 654 1728 663
rect 250 357 302 366
rect 250 323 259 357
rect 259 323 293 357
rect 293 323 302 357
rect 250 314 302 323
rect 756 558 765 570
rect 765 558 799 570
rect 799 558 808 570
rect 756 518 808 558
rect 158 178 210 230
rect 250 221 302 230
rect 250 187 259 221
rect 259 187 293 221
rect 293 187 302 221
rect 250 178 302 187
rect 572 314 624 366
rect 756 323 808 366
rect 756 314 765 323
rect 765 314 799 323
rect 799 314 808 323
rect 664 289 716 298
rect 664 255 673 289
rect 673 255 707 289
rect 707 255 716 289
rect 664 246 716 255
rect 1676 518 1728 570
rect 1308 314 1360 366
rect 1492 314 1544 366
rect 1124 246 1176 298
rect 848 178 900 230
rect 756 122 808 162
rect 756 110 765 122
rect 765 110 799 122
rect 799 110 808 122
rect 1676 110 1728 162
rect 20 17 72 26
rect 20 -17 29 17
rect 29 -17 63 17
rect 63 -17 72 17
rect 20 -26 72 -17
rect 940 17 992 26
rect 940 -17 949 17
rect 949 -17 983 17
rect 983 -17 992 17
rect 940 -26 992 -17
rect 1676 17 1728 26
rect 1676 -17 1685 17
rect 1685 -17 1719 17
rect 1719 -17 1728 17
rect 1676 -26 1728 -17
<< metal2 >>
rect 0 706 1748 708
rect 0 654 20 706
rect 72 654 940 706
rect 992 654 1676 706
rect 1728 654 1748 706
rect 0 652 1748 654
rect 750 518 756 570
rect 808 558 814 570
rect 1670 558 1676 570
rect 808 530 1676 558
rect 808 518 814 530
rect 1670 518 1676 530
rect 1728 518 1734 570
rect 244 314 250 366
rect 302 354 308 366
rect 566 354 572 366
rect 302 326 572 354
rect 302 314 308 326
rect 566 314 572 326
rect 624 314 630 366
rect 750 314 756 366
rect 808 354 814 366
rect 1302 354 1308 366
rect 808 326 1308 354
rect 808 314 814 326
rect 1302 314 1308 326
rect 1360 314 1366 366
rect 1486 314 1492 366
rect 1544 354 1550 366
rect 1544 326 1716 354
rect 1544 314 1550 326
rect 658 246 664 298
rect 716 286 722 298
rect 1118 286 1124 298
rect 716 258 1124 286
rect 716 246 722 258
rect 1118 246 1124 258
rect 1176 246 1182 298
rect 152 218 158 230
rect 32 190 158 218
rect 152 178 158 190
rect 210 178 216 230
rect 244 178 250 230
rect 302 218 308 230
rect 842 218 848 230
rect 302 190 848 218
rect 302 178 308 190
rect 842 178 848 190
rect 900 178 906 230
rect 750 110 756 162
rect 808 150 814 162
rect 1670 150 1676 162
rect 808 122 1676 150
rect 808 110 814 122
rect 1670 110 1676 122
rect 1728 110 1734 162
rect 0 26 1748 28
rect 0 -26 20 26
rect 72 -26 940 26
rect 992 -26 1676 26
rect 1728 -26 1748 26
rect 0 -28 1748 -26
<< labels >>
flabel pwell 0 0 1748 340 0 FreeSans 160 0 0 0 VNB
port 7 nsew ground bidirectional
flabel nwell 0 340 1748 680 0 FreeSans 160 0 0 0 VPB
port 8 nsew power bidirectional
flabel metal2 0 652 1748 708 0 FreeSans 160 0 0 0 VPWR
port 9 nsew power bidirectional
flabel metal2 0 -28 1748 28 0 FreeSans 160 0 0 0 VGND
port 6 nsew ground bidirectional
flabel metal1 483 54 529 626 0 FreeSans 160 0 0 0 CLK
port 1 nsew signal input
flabel metal1 851 54 897 626 0 FreeSans 160 0 0 0 CLKB
port 2 nsew signal input
flabel metal1 1127 54 1173 626 0 FreeSans 160 0 0 0 RESET_B
port 5 nsew signal input
flabel metal2 1504 326 1716 354 0 FreeSans 160 0 0 0 Q
port 4 nsew signal output
flabel metal2 32 190 198 218 0 FreeSans 160 0 0 0 D
port 3 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 1748 680
string generator tech/draw.tcl from sh_dffr.tcl
string LEFclass CORE
string LEFsite shale
string LEFsymmetry X Y
<< end >>
