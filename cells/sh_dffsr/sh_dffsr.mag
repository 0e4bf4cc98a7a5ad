magic
tech sky130A
magscale 1 2
timestamp 1797762794
<< checkpaint >>
rect -1260 -1288 3652 1968
<< nwell >>
rect 0 340 2392 680
<< pwell >>
rect 0 0 2392 340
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
rect 1687 63 1717 147
rect 1779 63 1809 147
rect 1871 63 1901 147
rect 1963 63 1993 147
rect 2055 63 2085 147
rect 2147 63 2177 147
rect 2239 63 2269 147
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
rect 1687 533 1717 617
rect 1779 533 1809 617
rect 1871 533 1901 617
rect 1963 533 1993 617
rect 2055 533 2085 617
rect 2147 533 2177 617
rect 2239 533 2269 617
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
rect 1625 122 1687 147
rect 1625 88 1639 122
rect 1673 88 1687 122
rect 1625 63 1687 88
rect 1717 122 1779 147
rect 1717 88 1731 122
rect 1765 88 1779 122
rect 1717 63 1779 88
rect 1809 63 1871 147
rect 1901 122 1963 147
rect 1901 88 1915 122
rect 1949 88 1963 122
rect 1901 63 1963 88
rect 1993 122 2055 147
rect 1993 88 2007 122
rect 2041 88 2055 122
rect 1993 63 2055 88
rect 2085 122 2147 147
rect 2085 88 2099 122
rect 2133 88 2147 122
rect 2085 63 2147 88
rect 2177 122 2239 147
rect 2177 88 2191 122
rect 2225 88 2239 122
rect 2177 63 2239 88
rect 2269 122 2329 147
rect 2269 88 2283 122
rect 2317 88 2329 122
rect 2269 63 2329 88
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
rect 521 533 583 617
rect 613 592 675 617
rect 613 558 627 592
rect 661 558 675 592
rect 613 533 675 558
rect 705 592 767 617
rect 705 558 719 592
rect 753 558 767 592
rect 705 533 767 558
rect 797 592 859 617
rect 797 558 811 592
rect 845 558 859 592
rect 797 533 859 558
rect 889 533 951 617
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
rect 1349 592 1411 617
rect 1349 558 1363 592
rect 1397 558 1411 592
rect 1349 533 1411 558
rect 1441 592 1503 617
rect 1441 558 1455 592
rect 1489 558 1503 592
rect 1441 533 1503 558
rect 1533 592 1595 617
rect 1533 558 1547 592
rect 1581 558 1595 592
rect 1533 533 1595 558
rect 1625 592 1687 617
rect 1625 558 1639 592
rect 1673 558 1687 592
rect 1625 533 1687 558
rect 1717 592 1779 617
rect 1717 558 1731 592
rect 1765 558 1779 592
rect 1717 533 1779 558
rect 1809 592 1871 617
rect 1809 558 1823 592
rect 1857 558 1871 592
rect 1809 533 1871 558
rect 1901 592 1963 617
rect 1901 558 1915 592
rect 1949 558 1963 592
rect 1901 533 1963 558
rect 1993 592 2055 617
rect 1993 558 2007 592
rect 2041 558 2055 592
rect 1993 533 2055 558
rect 2085 592 2147 617
rect 2085 558 2099 592
rect 2133 558 2147 592
rect 2085 533 2147 558
rect 2177 592 2239 617
rect 2177 558 2191 592
rect 2225 558 2239 592
rect 2177 533 2239 558
rect 2269 592 2329 617
rect 2269 558 2283 592
rect 2317 558 2329 592
rect 2269 533 2329 558
<< ndiffc >>
rect 75 88 109 122
rect 167 88 201 122
rect 259 88 293 122
rect 443 88 477 122
rect 627 88 661 122
rect 719 88 753 122
rect 811 88 845 122
rect 903 88 937 122
rect 995 88 1029 122
rect 1087 88 1121 122
rect 1179 88 1213 122
rect 1271 88 1305 122
rect 1363 88 1397 122
rect 1455 88 1489 122
rect 1547 88 1581 122
rect 1639 88 1673 122
rect 1731 88 1765 122
rect 1915 88 1949 122
rect 2007 88 2041 122
rect 2099 88 2133 122
rect 2191 88 2225 122
rect 2283 88 2317 122
<< pdiffc >>
rect 75 558 109 592
rect 167 558 201 592
rect 259 558 293 592
rect 443 558 477 592
rect 627 558 661 592
rect 719 558 753 592
rect 811 558 845 592
rect 995 558 1029 592
rect 1087 558 1121 592
rect 1179 558 1213 592
rect 1271 558 1305 592
rect 1363 558 1397 592
rect 1455 558 1489 592
rect 1547 558 1581 592
rect 1639 558 1673 592
rect 1731 558 1765 592
rect 1823 558 1857 592
rect 1915 558 1949 592
rect 2007 558 2041 592
rect 2099 558 2133 592
rect 2191 558 2225 592
rect 2283 558 2317 592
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
rect 1687 617 1717 643
rect 1779 617 1809 643
rect 1871 617 1901 643
rect 1963 617 1993 643
rect 2055 617 2085 643
rect 2147 617 2177 643
rect 2239 617 2269 643
rect 123 435 153 533
rect 105 425 171 435
rect 105 391 121 425
rect 155 391 171 425
rect 105 381 171 391
rect 215 333 245 533
rect 307 435 337 533
rect 289 425 355 435
rect 289 391 305 425
rect 339 391 355 425
rect 289 381 355 391
rect 151 323 245 333
rect 151 289 167 323
rect 201 289 245 323
rect 151 279 245 289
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
rect 307 147 337 381
rect 399 333 429 533
rect 491 435 521 533
rect 473 425 539 435
rect 473 391 489 425
rect 523 391 539 425
rect 473 381 539 391
rect 583 333 613 533
rect 675 435 705 533
rect 657 425 723 435
rect 657 391 673 425
rect 707 391 723 425
rect 657 381 723 391
rect 767 333 797 533
rect 859 333 889 533
rect 951 435 981 533
rect 1043 435 1073 533
rect 1135 435 1165 533
rect 1227 435 1257 533
rect 1319 435 1349 533
rect 933 425 999 435
rect 933 391 949 425
rect 983 391 999 425
rect 933 381 999 391
rect 1043 425 1165 435
rect 1043 391 1087 425
rect 1121 391 1165 425
rect 1043 381 1165 391
rect 1209 425 1349 435
rect 1209 391 1225 425
rect 1259 391 1349 425
rect 1209 381 1349 391
rect 399 323 521 333
rect 399 289 443 323
rect 477 289 521 323
rect 399 279 521 289
rect 565 323 631 333
rect 565 289 581 323
rect 615 289 631 323
rect 565 279 631 289
rect 703 323 797 333
rect 703 289 719 323
rect 753 289 797 323
rect 703 279 797 289
rect 841 323 907 333
rect 841 289 857 323
rect 891 289 907 323
rect 841 279 907 289
rect 381 221 447 231
rect 381 187 397 221
rect 431 187 447 221
rect 381 177 447 187
rect 399 147 429 177
rect 491 147 521 279
rect 583 147 613 279
rect 657 221 723 231
rect 657 187 673 221
rect 707 187 723 221
rect 657 177 723 187
rect 675 147 705 177
rect 767 147 797 279
rect 859 147 889 279
rect 951 147 981 381
rect 1043 221 1165 231
rect 1043 187 1087 221
rect 1121 187 1165 221
rect 1043 177 1165 187
rect 1043 147 1073 177
rect 1135 147 1165 177
rect 1227 147 1257 381
rect 1319 147 1349 381
rect 1411 333 1441 533
rect 1503 333 1533 533
rect 1595 435 1625 533
rect 1577 425 1643 435
rect 1577 391 1593 425
rect 1627 391 1643 425
rect 1577 381 1643 391
rect 1687 333 1717 533
rect 1411 323 1551 333
rect 1411 289 1501 323
rect 1535 289 1551 323
rect 1411 279 1551 289
rect 1669 323 1735 333
rect 1669 289 1685 323
rect 1719 289 1735 323
rect 1669 279 1735 289
rect 1411 147 1441 279
rect 1503 147 1533 279
rect 1577 221 1643 231
rect 1577 187 1593 221
rect 1627 187 1643 221
rect 1577 177 1643 187
rect 1595 147 1625 177
rect 1687 147 1717 279
rect 1779 231 1809 533
rect 1871 435 1901 533
rect 1963 435 1993 533
rect 2055 435 2085 533
rect 1853 425 1919 435
rect 1853 391 1869 425
rect 1903 391 1919 425
rect 1853 381 1919 391
rect 1963 425 2103 435
rect 1963 391 2053 425
rect 2087 391 2103 425
rect 1963 381 2103 391
rect 1761 221 1827 231
rect 1761 187 1777 221
rect 1811 187 1827 221
rect 1761 177 1827 187
rect 1779 147 1809 177
rect 1871 147 1901 381
rect 2147 333 2177 533
rect 2239 435 2269 533
rect 2239 425 2333 435
rect 2239 391 2283 425
rect 2317 391 2333 425
rect 2239 381 2333 391
rect 2083 323 2177 333
rect 2083 289 2099 323
rect 2133 289 2177 323
rect 2083 279 2177 289
rect 1963 221 2085 231
rect 1963 187 2007 221
rect 2041 187 2085 221
rect 1963 177 2085 187
rect 1963 147 1993 177
rect 2055 147 2085 177
rect 2147 147 2177 279
rect 2239 221 2333 231
rect 2239 187 2283 221
rect 2317 187 2333 221
rect 2239 177 2333 187
rect 2239 147 2269 177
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
rect 1687 37 1717 63
rect 1779 37 1809 63
rect 1871 37 1901 63
rect 1963 37 1993 63
rect 2055 37 2085 63
rect 2147 37 2177 63
rect 2239 37 2269 63
<< polycont >>
rect 121 391 155 425
rect 305 391 339 425
rect 167 289 201 323
rect 75 187 109 221
rect 213 187 247 221
rect 489 391 523 425
rect 673 391 707 425
rect 949 391 983 425
rect 1087 391 1121 425
rect 1225 391 1259 425
rect 443 289 477 323
rect 581 289 615 323
rect 719 289 753 323
rect 857 289 891 323
rect 397 187 431 221
rect 673 187 707 221
rect 1087 187 1121 221
rect 1593 391 1627 425
rect 1501 289 1535 323
rect 1685 289 1719 323
rect 1593 187 1627 221
rect 1869 391 1903 425
rect 2053 391 2087 425
rect 1777 187 1811 221
rect 2283 391 2317 425
rect 2099 289 2133 323
rect 2007 187 2041 221
rect 2283 187 2317 221
<< locali >>
rect 0 663 29 697
rect 63 663 2329 697
rect 2363 663 2392 697
rect 75 592 109 663
rect 75 425 109 558
rect 167 592 201 608
rect 167 493 201 558
rect 259 592 293 608
rect 259 542 293 558
rect 443 592 477 663
rect 627 592 661 608
rect 615 558 627 592
rect 443 542 477 558
rect 627 542 661 558
rect 719 592 753 608
rect 719 493 753 558
rect 811 592 845 663
rect 995 592 1029 608
rect 811 542 845 558
rect 903 558 995 592
rect 903 493 937 558
rect 995 542 1029 558
rect 1087 592 1121 663
rect 305 459 937 493
rect 305 425 339 459
rect 1087 425 1121 558
rect 1179 592 1213 663
rect 1179 542 1213 558
rect 1271 592 1305 608
rect 1271 493 1305 558
rect 1363 592 1397 663
rect 1363 542 1397 558
rect 1455 592 1489 608
rect 1455 493 1489 558
rect 1271 459 1351 493
rect 75 391 121 425
rect 155 391 171 425
rect 289 391 305 425
rect 339 391 355 425
rect 473 391 489 425
rect 523 391 539 425
rect 657 391 673 425
rect 707 391 857 425
rect 933 391 949 425
rect 983 391 1029 425
rect 1071 391 1087 425
rect 1121 391 1137 425
rect 1209 391 1225 425
rect 1259 391 1275 425
rect 995 357 1029 391
rect 1317 357 1351 459
rect 109 323 201 357
rect 719 323 765 357
rect 995 323 1351 357
rect 151 289 167 323
rect 201 289 217 323
rect 427 289 443 323
rect 477 289 493 323
rect 565 289 581 323
rect 615 289 631 323
rect 703 289 719 323
rect 753 289 769 323
rect 841 289 857 323
rect 891 289 907 323
rect 305 255 397 289
rect 431 255 477 289
rect 857 255 949 289
rect 305 221 339 255
rect 1317 221 1351 323
rect 59 187 75 221
rect 109 187 125 221
rect 197 187 213 221
rect 247 187 339 221
rect 381 187 397 221
rect 431 187 489 221
rect 523 187 673 221
rect 707 187 723 221
rect 811 187 1029 221
rect 1071 187 1087 221
rect 1121 187 1137 221
rect 1271 187 1351 221
rect 1409 459 1489 493
rect 1547 592 1581 663
rect 1409 221 1443 459
rect 1547 425 1581 558
rect 1639 592 1673 608
rect 1639 493 1673 558
rect 1731 592 1765 608
rect 1731 542 1765 558
rect 1823 592 1857 663
rect 1823 542 1857 558
rect 1915 592 1949 608
rect 1915 542 1949 558
rect 2007 592 2041 663
rect 2007 542 2041 558
rect 2099 592 2133 663
rect 2099 493 2133 558
rect 1639 459 1719 493
rect 1685 425 1719 459
rect 2053 459 2133 493
rect 2191 592 2225 608
rect 2053 425 2087 459
rect 1547 391 1593 425
rect 1627 391 1643 425
rect 1685 391 1731 425
rect 1853 391 1869 425
rect 1903 391 1919 425
rect 2037 391 2053 425
rect 2087 391 2103 425
rect 1869 357 1903 391
rect 2191 357 2225 558
rect 2283 592 2317 663
rect 2283 425 2317 558
rect 2267 391 2283 425
rect 2317 391 2333 425
rect 1869 323 2133 357
rect 2191 323 2237 357
rect 1485 289 1501 323
rect 1535 289 1551 323
rect 1669 289 1685 323
rect 1719 289 1735 323
rect 2083 289 2099 323
rect 2133 289 2149 323
rect 2237 289 2271 323
rect 1685 255 1949 289
rect 1915 221 1949 255
rect 2191 255 2271 289
rect 1409 187 1501 221
rect 1577 187 1593 221
rect 1627 187 1673 221
rect 1761 187 1777 221
rect 1811 187 1823 221
rect 1991 187 2007 221
rect 2041 187 2057 221
rect 75 122 109 187
rect 75 17 109 88
rect 167 122 201 138
rect 167 72 201 88
rect 259 122 293 138
rect 259 72 293 88
rect 443 122 477 138
rect 627 122 661 138
rect 615 88 627 122
rect 443 17 477 88
rect 627 72 661 88
rect 719 122 753 138
rect 719 72 753 88
rect 811 122 845 187
rect 811 72 845 88
rect 903 122 937 138
rect 903 17 937 88
rect 995 122 1029 187
rect 995 72 1029 88
rect 1087 122 1121 187
rect 1087 17 1121 88
rect 1179 122 1213 138
rect 1179 17 1213 88
rect 1271 122 1305 187
rect 1271 72 1305 88
rect 1363 122 1397 138
rect 1363 17 1397 88
rect 1455 122 1489 187
rect 1455 72 1489 88
rect 1547 122 1581 138
rect 1547 17 1581 88
rect 1639 122 1673 187
rect 1639 17 1673 88
rect 1731 122 1765 138
rect 1731 72 1765 88
rect 1915 122 1949 138
rect 1915 17 1949 88
rect 2007 122 2041 187
rect 2007 17 2041 88
rect 2099 122 2133 138
rect 2099 17 2133 88
rect 2191 122 2225 255
rect 2267 187 2283 221
rect 2317 187 2333 221
rect 2191 72 2225 88
rect 2283 122 2317 187
rect 2283 17 2317 88
rect 0 -17 29 17
rect 63 -17 2329 17
rect 2363 -17 2392 17
<< viali >>
rect 29 663 63 697
rect 2329 663 2363 697
rect 259 558 293 592
rect 581 558 615 592
rect 719 558 753 592
rect 167 459 201 493
rect 489 391 523 425
rect 857 391 891 425
rect 1225 391 1259 425
rect 75 323 109 357
rect 765 323 799 357
rect 581 289 615 323
rect 397 255 431 289
rect 949 255 983 289
rect 489 187 523 221
rect 1731 558 1765 592
rect 1915 558 1949 592
rect 1731 391 1765 425
rect 1869 391 1903 425
rect 2237 323 2271 357
rect 1501 289 1535 323
rect 1501 187 1535 221
rect 1823 187 1857 221
rect 1915 187 1949 221
rect 167 88 201 122
rect 259 88 293 122
rect 581 88 615 122
rect 719 88 753 122
rect 1731 88 1765 122
rect 29 -17 63 17
rect 2329 -17 2363 17
<< metal1 >>
rect 14 654 20 706
rect 72 654 78 706
rect 2314 654 2320 706
rect 2372 654 2378 706
rect 253 592 299 604
rect 253 558 259 592
rect 293 558 299 592
rect 253 546 299 558
rect 161 493 207 505
rect 161 459 167 493
rect 201 459 207 493
rect 161 447 207 459
rect 66 366 118 372
rect 66 308 118 314
rect 170 236 198 447
rect 262 440 290 546
rect 250 434 302 440
rect 250 376 302 382
rect 483 425 529 626
rect 575 592 621 604
rect 575 576 581 592
rect 572 570 581 576
rect 615 576 621 592
rect 713 592 759 604
rect 615 570 624 576
rect 713 558 719 592
rect 753 558 759 592
rect 713 546 759 558
rect 572 512 624 518
rect 722 490 750 546
rect 483 391 489 425
rect 523 391 529 425
rect 158 230 210 236
rect 158 172 210 178
rect 161 122 207 172
rect 262 134 290 376
rect 483 372 529 391
rect 676 462 750 490
rect 480 366 532 372
rect 480 308 532 314
rect 575 323 621 335
rect 391 289 437 301
rect 391 255 397 289
rect 431 255 437 289
rect 391 236 437 255
rect 388 230 440 236
rect 388 172 440 178
rect 483 221 529 308
rect 575 304 581 323
rect 572 298 581 304
rect 615 304 621 323
rect 615 298 624 304
rect 572 240 624 246
rect 483 187 489 221
rect 523 187 529 221
rect 676 218 704 462
rect 851 425 897 626
rect 1032 570 1084 576
rect 1032 512 1084 518
rect 1044 440 1072 512
rect 851 391 857 425
rect 891 391 897 425
rect 756 366 808 372
rect 756 308 808 314
rect 851 236 897 391
rect 940 434 992 440
rect 940 376 992 382
rect 1032 434 1084 440
rect 1032 376 1084 382
rect 952 301 980 376
rect 943 289 989 301
rect 943 255 949 289
rect 983 255 989 289
rect 943 243 989 255
rect 848 230 900 236
rect 676 190 750 218
rect 161 88 167 122
rect 201 88 207 122
rect 161 76 207 88
rect 253 122 299 134
rect 253 88 259 122
rect 293 88 299 122
rect 253 76 299 88
rect 483 54 529 187
rect 572 162 624 168
rect 722 134 750 190
rect 848 172 900 178
rect 572 104 581 110
rect 575 88 581 104
rect 615 104 624 110
rect 713 122 759 134
rect 615 88 621 104
rect 575 76 621 88
rect 713 88 719 122
rect 753 88 759 122
rect 713 76 759 88
rect 851 54 897 172
rect 1044 168 1072 376
rect 1127 372 1173 626
rect 1219 425 1265 626
rect 1725 592 1771 604
rect 1725 576 1731 592
rect 1722 570 1731 576
rect 1765 576 1771 592
rect 1909 592 1955 604
rect 1909 576 1915 592
rect 1765 570 1774 576
rect 1722 512 1774 518
rect 1906 570 1915 576
rect 1949 576 1955 592
rect 1949 570 1958 576
rect 1906 512 1958 518
rect 1219 391 1225 425
rect 1259 391 1265 425
rect 1124 366 1176 372
rect 1124 308 1176 314
rect 1032 162 1084 168
rect 1032 104 1084 110
rect 1127 54 1173 308
rect 1219 236 1265 391
rect 1725 425 1771 437
rect 1725 391 1731 425
rect 1765 391 1771 425
rect 1725 379 1771 391
rect 1860 434 1912 440
rect 1492 366 1544 372
rect 1492 308 1501 314
rect 1495 289 1501 308
rect 1535 308 1544 314
rect 1535 289 1541 308
rect 1734 304 1762 379
rect 1860 376 1912 382
rect 2228 366 2280 372
rect 2228 308 2280 314
rect 1495 277 1541 289
rect 1722 298 1774 304
rect 1722 240 1774 246
rect 1216 230 1268 236
rect 1216 172 1268 178
rect 1495 221 1541 233
rect 1495 187 1501 221
rect 1535 187 1541 221
rect 1219 54 1265 172
rect 1495 168 1541 187
rect 1492 162 1544 168
rect 1734 134 1762 240
rect 1814 230 1866 236
rect 1814 172 1866 178
rect 1909 221 1955 233
rect 1909 187 1915 221
rect 1949 187 1955 221
rect 1909 168 1955 187
rect 1906 162 1958 168
rect 1492 104 1544 110
rect 1725 122 1771 134
rect 1725 88 1731 122
rect 1765 88 1771 122
rect 1906 104 1958 110
rect 1725 76 1771 88
rect 14 -26 20 26
rect 72 -26 78 26
rect 2314 -26 2320 26
rect 2372 -26 2378 26
<< via1 >>
rect 20 697 72 706
rect 20 663 29 697
rect 29 663 63 697
rect 63 663 72 697
rect 20 654 72 663
rect 2320 697 2372 706
rect 2320 663 2329 697
rect 2329 663 2363 697
rect 2363 663 2372 697
rect 2320 654 2372 663
rect 66 357 118 366
rect 66 323 75 357
rect 75 323 109 357
rect 109 323 118 357
rect 66 314 118 323
rect 250 382 302 434
rect 572 558 581 570
rect 581 558 615 570
rect 615 558 624 570
rect 572 518 624 558
rect 158 178 210 230
rect 480 314 532 366
rect 388 178 440 230
rect 572 289 581 298
rect 581 289 615 298
rect 615 289 624 298
rect 572 246 624 289
rect 1032 518 1084 570
rect 756 357 808 366
rect 756 323 765 357
rect 765 323 799 357
rect 799 323 808 357
rect 756 314 808 323
rect 940 382 992 434
rect 1032 382 1084 434
rect 572 122 624 162
rect 848 178 900 230
rect 572 110 581 122
rect 581 110 615 122
rect 615 110 624 122
rect 1722 558 1731 570
rect 1731 558 1765 570
rect 1765 558 1774 570
rect 1722 518 1774 558
rect 1906 558 1915 570
rect 1915 558 1949 570
rect 1949 558 1958 570
rect 1906 518 1958 558
rect 1124 314 1176 366
rect 1032 110 1084 162
rect 1860 425 1912 434
rect 1860 391 1869 425
rect 1869 391 1903 425
rect 1903 391 1912 425
rect 1860 382 1912 391
rect 1492 323 1544 366
rect 1492 314 1501 323
rect 1501 314 1535 323
rect 1535 314 1544 323
rect 2228 357 2280 366
rect 2228 323 2237 357
rect 2237 323 2271 357
rect 2271 323 2280 357
rect 2228 314 2280 323
rect 1722 246 1774 298
rect 1216 178 1268 230
rect 1492 110 1544 162
rect 1814 221 1866 230
rect 1814 187 1823 221
rect 1823 187 1857 221
rect 1857 187 1866 221
rect 1814 178 1866 187
rect 1906 110 1958 162
rect 20 17 72 26
rect 20 -17 29 17
rect 29 -17 63 17
rect 63 -17 72 17
rect 20 -26 72 -17
rect 2320 17 2372 26
rect 2320 -17 2329 17
rect 2329 -17 2363 17
rect 2363 -17 2372 17
rect 2320 -26 2372 -17
<< metal2 >>
rect 0 706 2392 708
rect 0 654 20 706
rect 72 654 2320 706
rect 2372 654 2392 706
rect 0 652 2392 654
rect 566 518 572 570
rect 624 558 630 570
rect 1026 558 1032 570
rect 624 530 1032 558
rect 624 518 630 530
rect 1026 518 1032 530
rect 1084 518 1090 570
rect 1716 518 1722 570
rect 1774 558 1780 570
rect 1900 558 1906 570
rect 1774 530 1906 558
rect 1774 518 1780 530
rect 1900 518 1906 530
rect 1958 518 1964 570
rect 244 382 250 434
rect 302 422 308 434
rect 934 422 940 434
rect 302 394 940 422
rect 302 382 308 394
rect 934 382 940 394
rect 992 382 998 434
rect 1026 382 1032 434
rect 1084 422 1090 434
rect 1854 422 1860 434
rect 1084 394 1860 422
rect 1084 382 1090 394
rect 1854 382 1860 394
rect 1912 382 1918 434
rect 60 314 66 366
rect 118 354 124 366
rect 474 354 480 366
rect 118 326 480 354
rect 118 314 124 326
rect 474 314 480 326
rect 532 314 538 366
rect 750 314 756 366
rect 808 354 814 366
rect 1118 354 1124 366
rect 808 326 1124 354
rect 808 314 814 326
rect 1118 314 1124 326
rect 1176 354 1182 366
rect 1486 354 1492 366
rect 1176 326 1492 354
rect 1176 314 1182 326
rect 1486 314 1492 326
rect 1544 314 1550 366
rect 2222 314 2228 366
rect 2280 354 2286 366
rect 2280 326 2360 354
rect 2280 314 2286 326
rect 566 246 572 298
rect 624 286 630 298
rect 1716 286 1722 298
rect 624 258 1722 286
rect 624 246 630 258
rect 1716 246 1722 258
rect 1774 246 1780 298
rect 152 218 158 230
rect 32 190 158 218
rect 152 178 158 190
rect 210 178 216 230
rect 382 178 388 230
rect 440 218 446 230
rect 842 218 848 230
rect 440 190 848 218
rect 440 178 446 190
rect 842 178 848 190
rect 900 178 906 230
rect 1210 178 1216 230
rect 1268 218 1274 230
rect 1808 218 1814 230
rect 1268 190 1814 218
rect 1268 178 1274 190
rect 1808 178 1814 190
rect 1866 178 1872 230
rect 566 110 572 162
rect 624 150 630 162
rect 1026 150 1032 162
rect 624 122 1032 150
rect 624 110 630 122
rect 1026 110 1032 122
rect 1084 110 1090 162
rect 1486 110 1492 162
rect 1544 150 1550 162
rect 1900 150 1906 162
rect 1544 122 1906 150
rect 1544 110 1550 122
rect 1900 110 1906 122
rect 1958 110 1964 162
rect 0 26 2392 28
rect 0 -26 20 26
rect 72 -26 2320 26
rect 2372 -26 2392 26
rect 0 -28 2392 -26
<< labels >>
flabel pwell 0 0 2392 340 0 FreeSans 160 0 0 0 VNB
port 8 nsew ground bidirectional
flabel nwell 0 340 2392 680 0 FreeSans 160 0 0 0 VPB
port 9 nsew power bidirectional
flabel metal2 0 652 2392 708 0 FreeSans 160 0 0 0 VPWR
port 10 nsew power bidirectional
flabel metal2 0 -28 2392 28 0 FreeSans 160 0 0 0 VGND
port 7 nsew ground bidirectional
flabel metal1 483 54 529 626 0 FreeSans 160 0 0 0 CLK
port 1 nsew signal input
flabel metal1 851 54 897 626 0 FreeSans 160 0 0 0 CLKB
port 2 nsew signal input
flabel metal1 1127 54 1173 626 0 FreeSans 160 0 0 0 RESET_B
port 5 nsew signal input
flabel metal1 1219 54 1265 626 0 FreeSans 160 0 0 0 SET_B
port 6 nsew signal input
flabel metal2 32 190 198 218 0 FreeSans 160 0 0 0 D
port 3 nsew signal input
flabel metal2 2240 326 2360 354 0 FreeSans 160 0 0 0 Q
port 4 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2392 680
string generator tech/draw.tcl from sh_dffsr.tcl
string LEFclass CORE
string LEFsite shale
string LEFsymmetry X Y
<< end >>
