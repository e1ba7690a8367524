magic
tech sky130A
magscale 1 2
timestamp 1797443861
<< checkpaint >>
rect -1260 1842 2732 1852
rect -1298 -999 2770 1842
rect -1260 -1308 2732 -999
<< nwell >>
rect -38 261 1510 582
<< pwell >>
rect 0 -17 1472 201
<< nmos >>
rect 80 47 110 177
rect 184 47 214 131
rect 268 47 298 131
rect 368 47 398 131
rect 454 47 484 131
rect 540 47 570 131
rect 730 47 760 131
rect 816 47 846 131
rect 902 47 932 131
rect 988 47 1018 131
rect 1084 47 1114 131
rect 1156 47 1186 131
rect 1252 47 1282 131
rect 1361 47 1391 177
<< pmoshvt >>
rect 80 297 110 497
rect 184 405 214 497
rect 268 405 298 497
rect 368 405 398 497
rect 454 405 484 497
rect 540 405 570 497
rect 730 405 760 497
rect 816 405 846 497
rect 902 405 932 497
rect 988 405 1018 497
rect 1084 405 1114 497
rect 1156 405 1186 497
rect 1252 405 1282 497
rect 1361 297 1391 497
<< ndiff >>
rect 27 161 80 177
rect 27 127 35 161
rect 69 127 80 161
rect 27 93 80 127
rect 27 59 35 93
rect 69 59 80 93
rect 27 47 80 59
rect 110 131 160 177
rect 1311 131 1361 177
rect 110 89 184 131
rect 110 55 121 89
rect 155 55 184 89
rect 110 47 184 55
rect 214 47 268 131
rect 298 117 368 131
rect 298 83 309 117
rect 343 83 368 117
rect 298 47 368 83
rect 398 117 454 131
rect 398 83 409 117
rect 443 83 454 117
rect 398 47 454 83
rect 484 89 540 131
rect 484 55 495 89
rect 529 55 540 89
rect 484 47 540 55
rect 570 117 623 131
rect 570 83 581 117
rect 615 83 623 117
rect 570 47 623 83
rect 677 93 730 131
rect 677 59 685 93
rect 719 59 730 93
rect 677 47 730 59
rect 760 117 816 131
rect 760 83 771 117
rect 805 83 816 117
rect 760 47 816 83
rect 846 89 902 131
rect 846 55 857 89
rect 891 55 902 89
rect 846 47 902 55
rect 932 117 988 131
rect 932 83 943 117
rect 977 83 988 117
rect 932 47 988 83
rect 1018 117 1084 131
rect 1018 83 1029 117
rect 1063 83 1084 117
rect 1018 47 1084 83
rect 1114 47 1156 131
rect 1186 47 1252 131
rect 1282 89 1361 131
rect 1282 55 1293 89
rect 1327 55 1361 89
rect 1282 47 1361 55
rect 1391 117 1444 177
rect 1391 83 1402 117
rect 1436 83 1444 117
rect 1391 47 1444 83
<< pdiff >>
rect 27 479 80 497
rect 27 445 35 479
rect 69 445 80 479
rect 27 411 80 445
rect 27 377 35 411
rect 69 377 80 411
rect 27 343 80 377
rect 27 309 35 343
rect 69 309 80 343
rect 27 297 80 309
rect 110 489 184 497
rect 110 455 121 489
rect 155 455 184 489
rect 110 405 184 455
rect 214 405 268 497
rect 298 461 368 497
rect 298 427 309 461
rect 343 427 368 461
rect 298 405 368 427
rect 398 461 454 497
rect 398 427 409 461
rect 443 427 454 461
rect 398 405 454 427
rect 484 489 540 497
rect 484 455 495 489
rect 529 455 540 489
rect 484 405 540 455
rect 570 461 623 497
rect 570 427 581 461
rect 615 427 623 461
rect 570 405 623 427
rect 677 485 730 497
rect 677 451 685 485
rect 719 451 730 485
rect 677 405 730 451
rect 760 461 816 497
rect 760 427 771 461
rect 805 427 816 461
rect 760 405 816 427
rect 846 489 902 497
rect 846 455 857 489
rect 891 455 902 489
rect 846 405 902 455
rect 932 461 988 497
rect 932 427 943 461
rect 977 427 988 461
rect 932 405 988 427
rect 1018 461 1084 497
rect 1018 427 1029 461
rect 1063 427 1084 461
rect 1018 405 1084 427
rect 1114 405 1156 497
rect 1186 405 1252 497
rect 1282 489 1361 497
rect 1282 455 1293 489
rect 1327 455 1361 489
rect 1282 405 1361 455
rect 110 297 160 405
rect 1311 297 1361 405
rect 1391 479 1444 497
rect 1391 445 1402 479
rect 1436 445 1444 479
rect 1391 411 1444 445
rect 1391 377 1402 411
rect 1436 377 1444 411
rect 1391 343 1444 377
rect 1391 309 1402 343
rect 1436 309 1444 343
rect 1391 297 1444 309
<< ndiffc >>
rect 35 127 69 161
rect 35 59 69 93
rect 121 55 155 89
rect 309 83 343 117
rect 409 83 443 117
rect 495 55 529 89
rect 581 83 615 117
rect 685 59 719 93
rect 771 83 805 117
rect 857 55 891 89
rect 943 83 977 117
rect 1029 83 1063 117
rect 1293 55 1327 89
rect 1402 83 1436 117
<< pdiffc >>
rect 35 445 69 479
rect 35 377 69 411
rect 35 309 69 343
rect 121 455 155 489
rect 309 427 343 461
rect 409 427 443 461
rect 495 455 529 489
rect 581 427 615 461
rect 685 451 719 485
rect 771 427 805 461
rect 857 455 891 489
rect 943 427 977 461
rect 1029 427 1063 461
rect 1293 455 1327 489
rect 1402 445 1436 479
rect 1402 377 1436 411
rect 1402 309 1436 343
<< poly >>
rect 80 497 110 523
rect 184 497 214 523
rect 268 497 298 523
rect 368 497 398 523
rect 454 497 484 523
rect 540 497 570 523
rect 730 497 760 523
rect 816 497 846 523
rect 902 497 932 523
rect 988 497 1018 523
rect 1084 497 1114 523
rect 1156 497 1186 523
rect 1252 497 1282 523
rect 1361 497 1391 523
rect 80 265 110 297
rect 184 265 214 405
rect 268 374 298 405
rect 256 358 310 374
rect 256 324 266 358
rect 300 324 310 358
rect 256 308 310 324
rect 76 249 130 265
rect 76 215 86 249
rect 120 215 130 249
rect 76 199 130 215
rect 172 249 226 265
rect 172 215 182 249
rect 216 215 226 249
rect 172 199 226 215
rect 80 177 110 199
rect 184 131 214 199
rect 268 131 298 308
rect 368 219 398 405
rect 454 374 484 405
rect 442 358 496 374
rect 442 324 452 358
rect 486 324 496 358
rect 442 308 496 324
rect 540 358 570 405
rect 623 358 677 374
rect 730 358 760 405
rect 540 324 633 358
rect 667 324 760 358
rect 356 203 410 219
rect 356 169 366 203
rect 400 169 410 203
rect 356 153 410 169
rect 368 131 398 153
rect 454 131 484 308
rect 540 131 570 324
rect 623 308 677 324
rect 730 131 760 324
rect 816 221 846 405
rect 902 374 932 405
rect 890 358 944 374
rect 890 324 900 358
rect 934 324 944 358
rect 890 308 944 324
rect 804 205 858 221
rect 804 171 814 205
rect 848 171 858 205
rect 804 155 858 171
rect 816 131 846 155
rect 902 131 932 308
rect 988 221 1018 405
rect 1084 374 1114 405
rect 1060 358 1114 374
rect 1060 324 1070 358
rect 1104 324 1114 358
rect 1060 308 1114 324
rect 976 205 1030 221
rect 976 171 986 205
rect 1020 171 1030 205
rect 976 155 1030 171
rect 988 131 1018 155
rect 1084 131 1114 308
rect 1156 374 1186 405
rect 1156 358 1210 374
rect 1156 324 1166 358
rect 1200 324 1210 358
rect 1156 308 1210 324
rect 1156 131 1186 308
rect 1252 265 1282 405
rect 1361 265 1391 297
rect 1228 249 1282 265
rect 1228 215 1238 249
rect 1272 215 1282 249
rect 1228 199 1282 215
rect 1324 249 1391 265
rect 1324 215 1334 249
rect 1368 215 1391 249
rect 1324 199 1391 215
rect 1252 131 1282 199
rect 1361 177 1391 199
rect 80 21 110 47
rect 184 21 214 47
rect 268 21 298 47
rect 368 21 398 47
rect 454 21 484 47
rect 540 21 570 47
rect 730 21 760 47
rect 816 21 846 47
rect 902 21 932 47
rect 988 21 1018 47
rect 1084 21 1114 47
rect 1156 21 1186 47
rect 1252 21 1282 47
rect 1361 21 1391 47
<< polycont >>
rect 266 324 300 358
rect 86 215 120 249
rect 182 215 216 249
rect 452 324 486 358
rect 633 324 667 358
rect 366 169 400 203
rect 900 324 934 358
rect 814 171 848 205
rect 1070 324 1104 358
rect 986 171 1020 205
rect 1166 324 1200 358
rect 1238 215 1272 249
rect 1334 215 1368 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1472 561
rect 121 489 155 527
rect 18 445 35 479
rect 69 445 85 479
rect 18 411 85 445
rect 495 489 529 527
rect 121 439 155 455
rect 309 461 368 477
rect 343 427 368 461
rect 309 411 368 427
rect 409 461 443 477
rect 685 485 719 527
rect 495 439 529 455
rect 581 461 615 477
rect 409 411 443 427
rect 857 489 891 527
rect 685 435 719 451
rect 771 461 805 477
rect 581 411 615 427
rect 1277 489 1343 527
rect 857 439 891 455
rect 943 461 977 477
rect 771 411 805 427
rect 943 411 977 427
rect 1029 461 1063 477
rect 1277 455 1293 489
rect 1327 455 1343 489
rect 1386 445 1402 479
rect 1436 445 1452 479
rect 1029 411 1063 427
rect 1402 411 1436 445
rect 18 377 35 411
rect 69 377 85 411
rect 18 343 85 377
rect 18 309 35 343
rect 69 309 85 343
rect 266 358 300 374
rect 18 161 52 309
rect 266 308 300 324
rect 86 249 120 265
rect 86 199 120 215
rect 334 271 368 411
rect 216 251 247 255
rect 182 249 247 251
rect 216 221 247 249
rect 282 237 368 271
rect 452 358 486 374
rect 633 358 667 374
rect 900 358 934 374
rect 452 285 486 324
rect 581 324 633 358
rect 581 308 667 324
rect 710 324 900 358
rect 581 289 633 308
rect 182 199 216 215
rect 282 205 316 237
rect 710 203 744 324
rect 814 205 848 251
rect 900 273 934 324
rect 1070 358 1104 374
rect 1070 308 1104 324
rect 1166 358 1200 374
rect 1166 308 1200 324
rect 900 249 1280 273
rect 900 239 1238 249
rect 1272 215 1280 249
rect 18 127 35 161
rect 69 127 85 161
rect 18 93 85 127
rect 282 133 316 171
rect 350 169 366 203
rect 400 169 744 203
rect 798 171 814 205
rect 848 171 864 205
rect 970 171 986 205
rect 1020 171 1036 205
rect 1238 199 1280 215
rect 1334 249 1368 371
rect 1334 157 1368 215
rect 1070 133 1368 157
rect 282 117 343 133
rect 18 59 35 93
rect 69 59 85 93
rect 121 89 155 105
rect 282 99 309 117
rect 309 67 343 83
rect 409 117 443 133
rect 581 117 615 133
rect 409 67 443 83
rect 495 89 529 105
rect 121 17 155 55
rect 771 117 805 133
rect 581 67 615 83
rect 685 93 719 109
rect 495 17 529 55
rect 943 117 977 133
rect 771 67 805 83
rect 857 89 891 105
rect 685 17 719 59
rect 943 67 977 83
rect 1029 123 1368 133
rect 1402 343 1436 377
rect 1402 293 1436 309
rect 1402 177 1452 293
rect 1029 117 1104 123
rect 1063 99 1104 117
rect 1402 117 1436 177
rect 1029 67 1063 83
rect 857 17 891 55
rect 1277 55 1293 89
rect 1327 55 1343 89
rect 1402 67 1436 83
rect 1277 17 1343 55
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1472 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 949 527 983 561
rect 1041 527 1075 561
rect 1133 527 1167 561
rect 1225 527 1259 561
rect 1317 527 1351 561
rect 1409 527 1443 561
rect 409 427 443 461
rect 581 427 615 461
rect 771 427 805 461
rect 943 427 977 461
rect 1029 427 1063 461
rect 266 324 300 358
rect 86 215 120 249
rect 182 251 216 285
rect 633 324 667 358
rect 452 251 486 285
rect 282 171 316 205
rect 814 251 848 285
rect 1070 324 1104 358
rect 1166 324 1200 358
rect 1334 371 1368 405
rect 986 171 1020 205
rect 409 83 443 117
rect 581 83 615 117
rect 771 83 805 117
rect 943 83 977 117
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
rect 1317 -17 1351 17
rect 1409 -17 1443 17
<< metal1 >>
rect 0 561 1472 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1472 561
rect 0 496 1472 527
rect 397 461 627 467
rect 397 427 409 461
rect 443 427 581 461
rect 615 427 627 461
rect 397 421 627 427
rect 759 461 989 467
rect 759 427 771 461
rect 805 427 943 461
rect 977 427 989 461
rect 759 421 989 427
rect 1017 461 1380 467
rect 1017 427 1029 461
rect 1063 427 1380 461
rect 1017 421 1380 427
rect 1322 405 1380 421
rect 1322 371 1334 405
rect 1368 371 1380 405
rect 254 358 312 364
rect 254 324 266 358
rect 300 355 312 358
rect 621 358 679 364
rect 621 355 633 358
rect 300 327 633 355
rect 300 324 312 327
rect 254 318 312 324
rect 621 324 633 327
rect 667 355 679 358
rect 1058 358 1116 364
rect 1058 355 1070 358
rect 667 327 1070 355
rect 667 324 679 327
rect 621 318 679 324
rect 1058 324 1070 327
rect 1104 324 1116 358
rect 1058 318 1116 324
rect 1160 358 1206 370
rect 1322 365 1380 371
rect 1160 324 1166 358
rect 1200 324 1206 358
rect 176 285 222 297
rect 74 249 132 255
rect 74 215 86 249
rect 120 215 132 249
rect 176 251 182 285
rect 216 282 222 285
rect 440 285 498 291
rect 440 282 452 285
rect 216 254 452 282
rect 216 251 222 254
rect 176 239 222 251
rect 440 251 452 254
rect 486 282 498 285
rect 802 285 860 291
rect 802 282 814 285
rect 486 254 814 282
rect 486 251 498 254
rect 440 245 498 251
rect 802 251 814 254
rect 848 282 860 285
rect 1160 282 1206 324
rect 848 254 1206 282
rect 848 251 860 254
rect 802 245 860 251
rect 74 202 132 215
rect 270 205 328 211
rect 270 202 282 205
rect 74 174 282 202
rect 270 171 282 174
rect 316 202 328 205
rect 974 205 1032 211
rect 974 202 986 205
rect 316 174 986 202
rect 316 171 328 174
rect 270 165 328 171
rect 974 171 986 174
rect 1020 171 1032 205
rect 974 165 1032 171
rect 397 117 627 123
rect 397 83 409 117
rect 443 83 581 117
rect 615 83 627 117
rect 397 77 627 83
rect 759 117 989 123
rect 759 83 771 117
rect 805 83 943 117
rect 977 83 989 117
rect 759 77 989 83
rect 0 17 1472 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1472 17
rect 0 -48 1472 -17
<< labels >>
rlabel locali 581 289 615 308 0 A
port 1 nsew signal input
rlabel locali 216 221 247 255 0 B
port 2 nsew signal input
rlabel locali 1242 221 1276 255 0 CIN
port 3 nsew signal input
rlabel metal1 29 -17 63 17 0 VGND
port 4 nsew ground bidirectional abutment
rlabel pwell 121 -17 155 17 0 VNB
port 5 nsew ground bidirectional
rlabel nwell 121 527 155 561 0 VPB
port 6 nsew power bidirectional
rlabel metal1 29 527 63 561 0 VPWR
port 7 nsew power bidirectional abutment
rlabel locali 29 221 51 255 0 COUT
port 8 nsew signal output
rlabel locali 1409 221 1443 255 0 SUM
port 9 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1472 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 1472 544
string MASKHINTS_NSDM 0 -38 1472 203
string MASKHINTS_PSDM 0 271 1472 582
string MASKHINTS_STDCELL 0 0 1472 544
<< end >>
