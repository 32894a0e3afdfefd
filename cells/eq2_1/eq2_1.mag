magic
tech sky130A
magscale 1 2
<< nwell >>
rect -38 332 1382 704
<< pwell >>
rect 0 0 1 49
rect 1 0 1307 201
rect 1307 0 1344 49
<< scnmos >>
rect 79 47 109 175
rect 163 47 193 175
rect 351 47 381 175
rect 437 47 467 175
rect 545 47 575 175
rect 755 47 785 175
rect 839 47 869 175
rect 925 47 955 175
rect 1115 47 1145 175
rect 1199 47 1229 175
<< scpmos >>
rect 79 378 109 546
rect 163 378 193 546
rect 351 378 381 546
rect 437 378 467 546
rect 545 378 575 546
rect 629 378 659 546
rect 839 378 869 546
rect 925 378 955 546
rect 1115 378 1145 546
rect 1199 378 1229 546
<< ndiff >>
rect 27 47 35 175
rect 35 47 69 60
rect 69 47 79 175
rect 109 47 163 175
rect 193 47 203 175
rect 203 47 237 98
rect 237 47 245 175
rect 299 47 307 175
rect 307 47 341 67
rect 341 47 351 175
rect 381 47 393 175
rect 393 47 427 129
rect 427 47 437 175
rect 467 47 501 175
rect 501 47 535 67
rect 535 47 545 175
rect 575 47 601 175
rect 601 47 635 59
rect 635 47 755 175
rect 785 47 795 175
rect 795 47 829 67
rect 829 47 839 175
rect 869 47 881 175
rect 881 47 915 129
rect 915 47 925 175
rect 955 47 967 175
rect 967 47 1001 67
rect 1001 47 1009 175
rect 1063 47 1071 175
rect 1071 47 1105 98
rect 1105 47 1115 175
rect 1145 47 1199 175
rect 1229 47 1239 175
rect 1239 47 1273 60
rect 1273 47 1281 175
rect 601 93 635 175
rect 35 94 69 128
rect 1239 94 1273 128
rect 307 101 341 175
rect 501 101 535 175
rect 795 101 829 175
rect 967 101 1001 175
rect 203 132 237 175
rect 1071 132 1105 175
rect 35 162 69 175
rect 1239 162 1273 175
rect 393 163 427 175
rect 881 163 915 175
<< pdiff >>
rect 27 378 35 546
rect 35 378 69 500
rect 69 378 79 546
rect 109 378 119 546
rect 119 378 153 411
rect 153 378 163 546
rect 193 378 203 546
rect 203 378 237 500
rect 237 378 245 546
rect 299 378 307 546
rect 307 378 341 500
rect 341 378 351 546
rect 381 378 437 546
rect 467 378 477 546
rect 477 378 511 500
rect 511 378 545 546
rect 575 378 585 546
rect 585 378 619 500
rect 619 378 629 546
rect 659 378 669 546
rect 669 378 703 390
rect 703 378 839 546
rect 869 378 925 546
rect 955 378 965 546
rect 965 378 999 500
rect 999 378 1007 546
rect 1063 378 1071 546
rect 1071 378 1105 500
rect 1105 378 1115 546
rect 1145 378 1155 546
rect 1155 378 1189 411
rect 1189 378 1199 546
rect 1229 378 1239 546
rect 1239 378 1273 411
rect 1273 378 1281 546
rect 669 424 703 546
rect 119 445 153 479
rect 1155 445 1189 479
rect 1239 445 1273 479
rect 119 513 153 546
rect 1155 513 1189 546
rect 1239 513 1273 546
rect 35 534 69 546
rect 203 534 237 546
rect 307 534 341 546
rect 477 534 511 546
rect 585 534 619 546
rect 965 534 999 546
rect 1071 534 1105 546
<< ndiffc >>
rect 601 59 635 93
rect 35 60 69 94
rect 1239 60 1273 94
rect 307 67 341 101
rect 501 67 535 101
rect 795 67 829 101
rect 967 67 1001 101
rect 203 98 237 132
rect 1071 98 1105 132
rect 35 128 69 162
rect 1239 128 1273 162
rect 393 129 427 163
rect 881 129 915 163
<< pdiffc >>
rect 669 390 703 424
rect 119 411 153 445
rect 1155 411 1189 445
rect 1239 411 1273 445
rect 119 479 153 513
rect 1155 479 1189 513
rect 1239 479 1273 513
rect 35 500 69 534
rect 203 500 237 534
rect 307 500 341 534
rect 477 500 511 534
rect 585 500 619 534
rect 965 500 999 534
rect 1071 500 1105 534
<< poly >>
rect 79 21 109 47
rect 163 21 193 47
rect 351 21 381 47
rect 437 21 467 47
rect 545 21 575 47
rect 755 21 785 47
rect 839 21 869 47
rect 925 21 955 47
rect 1115 21 1145 47
rect 1199 21 1229 47
rect 79 175 109 273
rect 163 175 193 378
rect 351 175 381 273
rect 437 175 467 378
rect 545 175 575 273
rect 755 175 785 273
rect 839 175 869 378
rect 925 175 955 273
rect 1115 175 1145 378
rect 1199 175 1229 273
rect 67 257 77 323
rect 77 257 79 273
rect 109 257 111 273
rect 111 257 121 323
rect 339 257 349 348
rect 349 257 351 273
rect 381 257 383 273
rect 383 257 393 323
rect 533 257 543 323
rect 543 257 545 273
rect 575 257 577 273
rect 577 257 587 323
rect 743 257 753 348
rect 753 257 755 273
rect 785 257 787 273
rect 787 257 797 323
rect 913 257 923 323
rect 923 257 925 273
rect 955 257 957 273
rect 957 257 967 348
rect 1187 257 1197 323
rect 1197 257 1199 273
rect 1229 257 1231 273
rect 1231 257 1241 323
rect 77 307 79 323
rect 79 307 109 378
rect 109 307 111 323
rect 349 307 351 348
rect 351 307 381 378
rect 381 307 383 323
rect 543 307 545 323
rect 545 307 575 378
rect 575 307 577 323
rect 753 307 785 348
rect 785 307 787 323
rect 923 307 925 323
rect 925 307 955 378
rect 955 307 957 348
rect 1197 307 1199 323
rect 1199 307 1229 378
rect 1229 307 1231 323
rect 193 318 339 348
rect 629 318 659 378
rect 659 318 743 348
rect 967 318 1115 348
rect 79 546 109 644
rect 163 546 193 572
rect 351 546 381 572
rect 437 546 467 644
rect 545 546 575 572
rect 629 546 659 572
rect 839 546 869 644
rect 925 546 955 572
rect 1115 546 1145 572
rect 1199 546 1229 644
rect 109 614 437 644
rect 869 614 1199 644
<< polycont >>
rect 77 273 111 307
rect 349 273 383 307
rect 543 273 577 307
rect 753 273 787 307
rect 923 273 957 307
rect 1197 273 1231 307
<< locali >>
rect 0 -17 31 17
rect 65 -17 69 60
rect 69 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 585 17
rect 585 -17 601 93
rect 601 -17 607 59
rect 641 -17 651 93
rect 651 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1183 17
rect 1217 -17 1239 17
rect 1239 -17 1273 60
rect 1273 -17 1279 17
rect 1313 -17 1344 17
rect 35 17 65 60
rect 607 17 635 59
rect 635 17 641 93
rect 307 57 341 67
rect 341 57 357 101
rect 357 57 485 91
rect 485 57 501 101
rect 501 57 535 67
rect 795 57 829 67
rect 829 57 845 101
rect 845 57 951 91
rect 951 57 967 101
rect 967 57 1001 67
rect 291 67 307 101
rect 535 67 551 101
rect 779 67 795 101
rect 1001 67 1017 101
rect 203 82 237 98
rect 1071 82 1105 98
rect 35 94 69 128
rect 1239 94 1273 128
rect 377 129 393 163
rect 427 129 435 165
rect 435 129 443 202
rect 865 129 881 163
rect 915 129 931 163
rect 443 131 469 202
rect 203 132 237 387
rect 1071 132 1105 461
rect 35 162 69 178
rect 1239 162 1273 178
rect 393 163 427 165
rect 881 163 915 239
rect 469 168 669 202
rect 669 168 703 390
rect 703 168 795 202
rect 795 168 829 239
rect 829 205 881 239
rect 31 242 61 276
rect 61 242 77 307
rect 77 242 111 273
rect 111 242 127 307
rect 319 242 333 276
rect 333 242 349 307
rect 349 242 383 273
rect 383 242 399 307
rect 1183 242 1197 276
rect 1197 242 1231 273
rect 543 257 577 273
rect 737 273 753 350
rect 787 273 803 350
rect 907 273 923 350
rect 957 273 973 350
rect 543 307 577 387
rect 753 307 787 461
rect 923 307 957 350
rect 1197 307 1231 323
rect 895 316 907 350
rect 119 353 153 411
rect 153 353 203 387
rect 237 353 543 387
rect 653 390 669 424
rect 703 390 719 424
rect 1155 390 1189 411
rect 1239 395 1273 411
rect 307 427 341 500
rect 341 427 585 461
rect 585 427 619 500
rect 787 427 1071 461
rect 1105 427 1155 461
rect 119 445 153 479
rect 1155 445 1189 479
rect 1239 445 1273 479
rect 19 500 31 683
rect 31 500 35 649
rect 69 500 85 683
rect 187 500 203 683
rect 237 500 253 649
rect 291 500 307 534
rect 341 500 357 534
rect 461 500 477 683
rect 511 500 527 649
rect 569 500 585 534
rect 619 500 635 535
rect 949 500 965 535
rect 999 500 1015 534
rect 1055 500 1071 683
rect 1105 500 1121 649
rect 635 501 949 535
rect 119 513 153 529
rect 1155 513 1189 529
rect 1239 513 1273 683
rect 35 534 65 649
rect 65 534 69 683
rect 203 534 223 683
rect 223 534 237 649
rect 307 534 341 535
rect 477 534 511 683
rect 585 534 619 535
rect 965 534 999 535
rect 1071 534 1087 683
rect 1087 534 1105 649
rect 0 649 19 683
rect 85 649 127 683
rect 161 649 187 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 461 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 799 683
rect 833 649 895 683
rect 929 649 991 683
rect 1025 649 1055 683
rect 1121 649 1183 683
rect 1217 649 1239 683
rect 1273 649 1279 683
rect 1313 649 1344 683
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
rect 1279 -17 1313 17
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
rect 1279 649 1313 683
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
rect 1217 -49 1279 49
rect 1279 -49 1313 -17
rect 1313 -49 1344 49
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
rect 1279 17 1313 49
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
rect 1217 617 1279 715
rect 1279 617 1313 649
rect 1313 617 1344 715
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
rect 1279 683 1313 715
<< labels >>
rlabel locali s 31 242 65 276 0 A0
port 1 nsew
rlabel locali s 895 316 929 350 0 A1
port 2 nsew
rlabel locali s 319 242 353 276 0 B0
port 3 nsew
rlabel locali s 1183 242 1217 276 0 B1
port 4 nsew
rlabel locali s 703 168 737 202 0 EQ
port 5 nsew
rlabel metal1 s 0 0 1344 49 0 VGND
port 6 nsew
rlabel metal1 s 0 617 1344 666 0 VPWR
port 7 nsew
rlabel nwell s 0 617 1344 666 0 VPB
port 8 nsew
rlabel pwell s 0 0 1344 49 0 VNB
port 9 nsew
<< properties >>
string FIXED_BBOX 0 0 1344 666
string MASKHINTS_NPC 0 253 1344 346
string MASKHINTS_NSDM 0 -38 1344 332
string MASKHINTS_PSDM 0 332 1344 704
string MASKHINTS_STDCELL 0 0 1344 666
<< end >>
