magic
tech sky130A
magscale 1 2
<< nwell >>
rect -38 332 1286 704
<< pwell >>
rect 0 0 1 49
rect 1 0 1236 201
rect 1236 0 1248 49
<< scnmos >>
rect 79 47 109 175
rect 163 47 193 175
rect 247 47 277 175
rect 344 47 374 175
rect 441 47 471 175
rect 597 47 627 175
rect 708 47 738 175
rect 922 47 952 175
rect 1006 47 1036 175
rect 1102 47 1132 175
<< scpmos >>
rect 79 378 109 546
rect 163 378 193 546
rect 247 378 277 546
rect 441 378 471 546
rect 525 378 555 546
rect 625 378 655 546
rect 708 378 738 546
rect 922 378 952 546
rect 1006 378 1036 546
rect 1102 378 1132 546
<< ndiff >>
rect 27 47 35 175
rect 35 47 69 59
rect 69 47 79 175
rect 109 47 119 175
rect 119 47 153 98
rect 153 47 163 175
rect 193 47 203 175
rect 203 47 237 59
rect 237 47 247 175
rect 277 47 344 175
rect 374 47 384 175
rect 384 47 418 98
rect 418 47 441 175
rect 471 47 481 175
rect 481 47 515 59
rect 515 47 597 175
rect 627 47 637 175
rect 637 47 671 98
rect 671 47 708 175
rect 738 47 774 175
rect 774 47 808 59
rect 808 47 816 175
rect 870 47 878 175
rect 878 47 912 98
rect 912 47 922 175
rect 952 47 1006 175
rect 1036 47 1046 175
rect 1046 47 1080 59
rect 1080 47 1102 175
rect 1132 47 1168 175
rect 1168 47 1202 98
rect 1202 47 1210 175
rect 35 93 69 175
rect 203 93 237 175
rect 481 93 515 175
rect 774 93 808 175
rect 1046 93 1080 175
rect 119 132 153 175
rect 384 132 418 175
rect 637 132 671 175
rect 878 132 912 175
rect 1168 132 1202 175
<< pdiff >>
rect 27 378 35 546
rect 35 378 69 411
rect 69 378 79 546
rect 109 378 163 546
rect 193 378 203 546
rect 203 378 237 500
rect 237 378 247 546
rect 277 378 287 546
rect 287 378 321 411
rect 321 378 329 546
rect 389 378 397 546
rect 397 378 431 390
rect 431 378 441 546
rect 471 378 481 546
rect 481 378 515 500
rect 515 378 525 546
rect 555 378 581 546
rect 581 378 615 500
rect 615 378 625 546
rect 655 378 708 546
rect 738 378 774 546
rect 774 378 808 411
rect 808 378 816 546
rect 870 378 878 546
rect 878 378 912 411
rect 912 378 922 546
rect 952 378 962 546
rect 962 378 996 500
rect 996 378 1006 546
rect 1036 378 1046 546
rect 1046 378 1080 411
rect 1080 378 1102 546
rect 1132 378 1168 546
rect 1168 378 1202 411
rect 1202 378 1210 546
rect 397 424 431 546
rect 35 445 69 479
rect 287 445 321 479
rect 774 445 808 479
rect 878 445 912 479
rect 1046 445 1080 479
rect 1168 445 1202 479
rect 35 513 69 546
rect 287 513 321 546
rect 774 513 808 546
rect 878 513 912 546
rect 1046 513 1080 546
rect 1168 513 1202 546
rect 203 534 237 546
rect 481 534 515 546
rect 581 534 615 546
rect 962 534 996 546
<< ndiffc >>
rect 35 59 69 93
rect 203 59 237 93
rect 481 59 515 93
rect 774 59 808 93
rect 1046 59 1080 93
rect 119 98 153 132
rect 384 98 418 132
rect 637 98 671 132
rect 878 98 912 132
rect 1168 98 1202 132
<< pdiffc >>
rect 397 390 431 424
rect 35 411 69 445
rect 287 411 321 445
rect 774 411 808 445
rect 878 411 912 445
rect 1046 411 1080 445
rect 1168 411 1202 445
rect 35 479 69 513
rect 287 479 321 513
rect 774 479 808 513
rect 878 479 912 513
rect 1046 479 1080 513
rect 1168 479 1202 513
rect 203 500 237 534
rect 481 500 515 534
rect 581 500 615 534
rect 962 500 996 534
<< poly >>
rect 79 21 109 47
rect 163 21 193 47
rect 247 21 277 47
rect 344 21 374 47
rect 441 21 471 47
rect 597 21 627 47
rect 708 21 738 47
rect 922 21 952 47
rect 1006 21 1036 47
rect 1102 21 1132 47
rect 79 175 109 378
rect 163 175 193 273
rect 247 175 277 378
rect 344 175 374 273
rect 441 175 471 273
rect 597 175 625 363
rect 625 175 627 378
rect 708 175 738 273
rect 922 175 952 378
rect 1006 175 1036 273
rect 1102 175 1132 273
rect 151 257 161 323
rect 161 257 163 273
rect 193 257 195 273
rect 195 257 205 348
rect 332 257 342 323
rect 342 257 344 273
rect 374 257 376 273
rect 376 257 386 323
rect 429 257 439 323
rect 439 257 441 273
rect 471 257 473 273
rect 473 257 483 323
rect 696 257 706 323
rect 706 257 708 273
rect 738 257 740 273
rect 740 257 750 348
rect 994 257 1004 323
rect 1004 257 1006 273
rect 1036 257 1038 273
rect 1038 257 1048 323
rect 1090 257 1100 323
rect 1100 257 1102 273
rect 1132 257 1134 273
rect 1134 257 1144 323
rect 161 307 163 323
rect 163 307 193 378
rect 193 307 195 348
rect 342 307 344 323
rect 344 307 374 644
rect 374 307 376 323
rect 439 307 441 323
rect 441 307 471 378
rect 471 307 473 323
rect 706 307 708 323
rect 708 307 738 378
rect 738 307 740 348
rect 1004 307 1006 323
rect 1006 307 1036 378
rect 1036 307 1038 323
rect 1100 307 1102 323
rect 1102 307 1132 378
rect 1132 307 1134 323
rect 205 318 247 348
rect 750 318 922 348
rect 627 333 655 378
rect 525 352 555 378
rect 79 546 109 644
rect 163 546 193 572
rect 247 546 277 572
rect 441 546 471 572
rect 525 546 555 644
rect 625 546 655 644
rect 708 546 738 572
rect 922 546 952 572
rect 1006 546 1036 644
rect 1102 546 1132 572
rect 109 614 344 644
rect 374 614 525 644
rect 655 614 1006 644
<< polycont >>
rect 161 273 195 307
rect 342 273 376 307
rect 439 273 473 307
rect 706 273 740 307
rect 1004 273 1038 307
rect 1100 273 1134 307
<< locali >>
rect 0 -17 19 17
rect 19 -17 31 93
rect 65 -17 69 59
rect 69 -17 85 93
rect 85 -17 127 17
rect 161 -17 187 17
rect 187 -17 203 93
rect 203 -17 223 59
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 465 17
rect 465 -17 481 93
rect 481 -17 511 59
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 758 17
rect 758 -17 774 93
rect 774 -17 799 59
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1030 17
rect 1030 -17 1046 93
rect 1046 -17 1080 59
rect 1080 -17 1087 93
rect 1121 -17 1183 17
rect 1217 -17 1248 17
rect 31 17 35 93
rect 35 17 65 59
rect 223 17 237 59
rect 237 17 253 93
rect 511 17 515 59
rect 515 17 531 93
rect 799 17 808 59
rect 808 17 824 93
rect 1087 17 1096 93
rect 119 82 153 98
rect 384 82 418 98
rect 637 82 671 98
rect 878 82 912 98
rect 1168 82 1202 98
rect 418 131 523 165
rect 523 131 557 424
rect 912 131 1168 165
rect 119 132 153 239
rect 384 132 418 165
rect 637 132 671 202
rect 878 132 912 165
rect 1168 132 1202 411
rect 671 168 774 202
rect 774 168 808 411
rect 35 205 69 411
rect 69 205 119 239
rect 153 205 439 239
rect 439 205 473 273
rect 808 205 1100 239
rect 1100 205 1134 273
rect 706 257 740 273
rect 145 273 161 350
rect 195 273 211 350
rect 326 273 342 350
rect 376 273 392 350
rect 988 273 1004 350
rect 1038 273 1054 350
rect 161 307 195 350
rect 342 307 376 350
rect 439 307 473 323
rect 706 307 740 424
rect 1004 307 1038 350
rect 1100 307 1134 323
rect 127 316 145 350
rect 319 316 326 350
rect 1202 316 1217 350
rect 381 390 397 424
rect 431 390 523 424
rect 557 390 706 424
rect 878 390 912 411
rect 912 390 1046 424
rect 1046 390 1080 411
rect 287 395 321 411
rect 35 445 69 479
rect 287 445 321 479
rect 774 445 808 479
rect 878 445 912 479
rect 1046 445 1080 479
rect 1168 445 1202 479
rect 187 500 203 683
rect 237 500 253 649
rect 465 500 481 535
rect 515 500 531 534
rect 565 500 581 683
rect 615 500 631 649
rect 946 500 962 683
rect 996 500 1012 649
rect 321 501 465 535
rect 35 513 69 529
rect 287 513 321 535
rect 774 513 808 529
rect 878 513 912 529
rect 1046 513 1080 529
rect 1168 513 1202 529
rect 203 534 223 683
rect 223 534 237 649
rect 481 534 515 535
rect 581 534 607 683
rect 607 534 615 649
rect 962 534 991 683
rect 991 534 996 649
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 187 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 565 683
rect 641 649 703 683
rect 737 649 799 683
rect 833 649 895 683
rect 929 649 946 683
rect 1025 649 1087 683
rect 1121 649 1183 683
rect 1217 649 1248 683
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
rect 799 -17 833 17
rect 895 -17 929 17
rect 991 -17 1025 17
rect 1087 -17 1121 17
rect 1183 -17 1217 17
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 319 649 353 683
rect 415 649 449 683
rect 511 649 545 683
rect 607 649 641 683
rect 703 649 737 683
rect 799 649 833 683
rect 895 649 929 683
rect 991 649 1025 683
rect 1087 649 1121 683
rect 1183 649 1217 683
<< metal1 >>
rect 0 -49 31 49
rect 31 -49 65 -17
rect 65 -49 127 49
rect 127 -49 161 -17
rect 161 -49 223 49
rect 223 -49 257 -17
rect 257 -49 319 49
rect 319 -49 353 -17
rect 353 -49 415 49
rect 415 -49 449 -17
rect 449 -49 511 49
rect 511 -49 545 -17
rect 545 -49 607 49
rect 607 -49 641 -17
rect 641 -49 703 49
rect 703 -49 737 -17
rect 737 -49 799 49
rect 799 -49 833 -17
rect 833 -49 895 49
rect 895 -49 929 -17
rect 929 -49 991 49
rect 991 -49 1025 -17
rect 1025 -49 1087 49
rect 1087 -49 1121 -17
rect 1121 -49 1183 49
rect 1183 -49 1217 -17
rect 1217 -49 1248 49
rect 31 17 65 49
rect 127 17 161 49
rect 223 17 257 49
rect 319 17 353 49
rect 415 17 449 49
rect 511 17 545 49
rect 607 17 641 49
rect 703 17 737 49
rect 799 17 833 49
rect 895 17 929 49
rect 991 17 1025 49
rect 1087 17 1121 49
rect 1183 17 1217 49
rect 0 617 31 715
rect 31 617 65 649
rect 65 617 127 715
rect 127 617 161 649
rect 161 617 223 715
rect 223 617 257 649
rect 257 617 319 715
rect 319 617 353 649
rect 353 617 415 715
rect 415 617 449 649
rect 449 617 511 715
rect 511 617 545 649
rect 545 617 607 715
rect 607 617 641 649
rect 641 617 703 715
rect 703 617 737 649
rect 737 617 799 715
rect 799 617 833 649
rect 833 617 895 715
rect 895 617 929 649
rect 929 617 991 715
rect 991 617 1025 649
rect 1025 617 1087 715
rect 1087 617 1121 649
rect 1121 617 1183 715
rect 1183 617 1217 649
rect 1217 617 1248 715
rect 31 683 65 715
rect 127 683 161 715
rect 223 683 257 715
rect 319 683 353 715
rect 415 683 449 715
rect 511 683 545 715
rect 607 683 641 715
rect 703 683 737 715
rect 799 683 833 715
rect 895 683 929 715
rect 991 683 1025 715
rect 1087 683 1121 715
rect 1183 683 1217 715
<< labels >>
rlabel locali s 319 316 353 350 0 A
port 1 nsew
rlabel locali s 127 316 161 350 0 B
port 2 nsew
rlabel locali s 991 316 1025 350 0 C
port 3 nsew
rlabel locali s 1183 316 1217 350 0 X
port 4 nsew
rlabel metal1 s 0 0 1248 49 0 VGND
port 5 nsew
rlabel metal1 s 0 617 1248 666 0 VPWR
port 6 nsew
rlabel nwell s 0 617 1248 666 0 VPB
port 7 nsew
rlabel pwell s 0 0 1248 49 0 VNB
port 8 nsew
<< properties >>
string FIXED_BBOX 0 0 1248 666
string MASKHINTS_NPC 0 253 1248 346
string MASKHINTS_NSDM 0 -38 1248 332
string MASKHINTS_PSDM 0 332 1248 704
string MASKHINTS_STDCELL 0 0 1248 666
<< end >>
