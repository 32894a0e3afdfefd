magic
tech sky130A
magscale 1 2
<< nwell >>
rect -38 332 806 704
<< pwell >>
rect 0 0 1 49
rect 1 0 741 201
rect 741 0 768 49
<< scnmos >>
rect 79 47 109 175
rect 175 47 205 175
rect 439 47 469 175
rect 511 47 541 175
rect 607 47 637 175
<< scpmos >>
rect 79 378 109 546
rect 175 378 205 546
rect 439 378 469 546
rect 523 378 553 546
rect 607 378 637 546
<< ndiff >>
rect 27 47 35 175
rect 35 47 69 60
rect 69 47 79 175
rect 109 47 119 175
rect 119 47 153 98
rect 153 47 175 175
rect 205 47 291 175
rect 291 47 325 59
rect 325 47 333 175
rect 387 47 395 175
rect 395 47 429 98
rect 429 47 439 175
rect 469 47 511 175
rect 541 47 551 175
rect 551 47 585 59
rect 585 47 607 175
rect 637 47 673 175
rect 673 47 707 98
rect 707 47 715 175
rect 291 93 325 175
rect 551 93 585 175
rect 35 94 69 128
rect 119 132 153 175
rect 395 132 429 175
rect 673 132 707 175
rect 35 162 69 175
<< pdiff >>
rect 27 378 35 546
rect 35 378 69 411
rect 69 378 79 546
rect 109 378 175 546
rect 205 378 291 546
rect 291 378 325 411
rect 325 378 333 546
rect 387 378 395 546
rect 395 378 429 411
rect 429 378 439 546
rect 469 378 479 546
rect 479 378 513 500
rect 513 378 523 546
rect 553 378 563 546
rect 563 378 597 411
rect 597 378 607 546
rect 637 378 673 546
rect 673 378 707 411
rect 707 378 715 546
rect 35 445 69 479
rect 291 445 325 479
rect 395 445 429 479
rect 563 445 597 479
rect 673 445 707 479
rect 35 513 69 546
rect 291 513 325 546
rect 395 513 429 546
rect 563 513 597 546
rect 673 513 707 546
rect 479 534 513 546
<< ndiffc >>
rect 291 59 325 93
rect 551 59 585 93
rect 35 60 69 94
rect 119 98 153 132
rect 395 98 429 132
rect 673 98 707 132
rect 35 128 69 162
<< pdiffc >>
rect 35 411 69 445
rect 291 411 325 445
rect 395 411 429 445
rect 563 411 597 445
rect 673 411 707 445
rect 35 479 69 513
rect 291 479 325 513
rect 395 479 429 513
rect 563 479 597 513
rect 673 479 707 513
rect 479 500 513 534
<< poly >>
rect 79 21 109 47
rect 175 21 205 47
rect 439 21 469 47
rect 511 21 541 47
rect 607 21 637 47
rect 79 175 109 273
rect 175 175 205 273
rect 439 175 469 378
rect 511 175 523 363
rect 523 175 541 378
rect 607 175 637 273
rect 67 257 77 323
rect 77 257 79 273
rect 109 257 111 273
rect 111 257 121 323
rect 163 257 173 323
rect 173 257 175 273
rect 205 257 207 273
rect 207 257 217 348
rect 595 257 605 323
rect 605 257 607 273
rect 637 257 639 273
rect 639 257 649 323
rect 77 307 79 323
rect 79 307 109 378
rect 109 307 111 323
rect 173 307 175 323
rect 175 307 205 378
rect 205 307 207 348
rect 605 307 607 323
rect 607 307 637 378
rect 637 307 639 323
rect 217 318 439 348
rect 541 333 553 378
rect 79 546 109 644
rect 175 546 205 572
rect 439 546 469 572
rect 523 546 553 644
rect 607 546 637 572
rect 109 614 523 644
<< polycont >>
rect 77 273 111 307
rect 173 273 207 307
rect 605 273 639 307
<< locali >>
rect 0 -17 31 17
rect 65 -17 69 60
rect 69 -17 127 17
rect 161 -17 223 17
rect 257 -17 275 17
rect 275 -17 291 93
rect 291 -17 319 59
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 551 93
rect 551 -17 585 59
rect 585 -17 601 93
rect 601 -17 607 17
rect 641 -17 703 17
rect 737 -17 768 17
rect 35 17 65 60
rect 319 17 325 59
rect 325 17 341 93
rect 535 17 545 93
rect 119 82 153 98
rect 395 82 429 98
rect 673 82 707 98
rect 35 94 69 128
rect 119 132 153 202
rect 395 132 429 202
rect 673 132 707 411
rect 35 162 69 178
rect 153 168 291 202
rect 291 168 325 411
rect 429 168 673 202
rect 31 242 77 276
rect 77 242 111 273
rect 325 242 605 276
rect 605 242 639 273
rect 173 257 207 273
rect 77 307 111 323
rect 173 307 207 350
rect 605 307 639 323
rect 207 316 257 350
rect 707 316 737 350
rect 395 390 429 411
rect 429 390 563 424
rect 563 390 597 411
rect 35 395 69 411
rect 35 445 69 479
rect 291 445 325 479
rect 395 445 429 479
rect 563 445 597 479
rect 673 445 707 479
rect 463 500 479 683
rect 513 500 529 649
rect 35 513 65 649
rect 65 513 69 683
rect 291 513 325 529
rect 395 513 429 529
rect 563 513 597 529
rect 673 513 707 529
rect 479 534 511 683
rect 511 534 513 649
rect 0 649 31 683
rect 69 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 463 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 768 683
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 319 649 353 683
rect 415 649 449 683
rect 511 649 545 683
rect 607 649 641 683
rect 703 649 737 683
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
rect 737 -49 768 49
rect 31 17 65 49
rect 127 17 161 49
rect 223 17 257 49
rect 319 17 353 49
rect 415 17 449 49
rect 511 17 545 49
rect 607 17 641 49
rect 703 17 737 49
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
rect 737 617 768 715
rect 31 683 65 715
rect 127 683 161 715
rect 223 683 257 715
rect 319 683 353 715
rect 415 683 449 715
rect 511 683 545 715
rect 607 683 641 715
rect 703 683 737 715
<< labels >>
rlabel locali s 223 316 257 350 0 A
port 1 nsew
rlabel locali s 31 242 65 276 0 B
port 2 nsew
rlabel locali s 703 316 737 350 0 X
port 3 nsew
rlabel metal1 s 0 0 768 49 0 VGND
port 4 nsew
rlabel metal1 s 0 617 768 666 0 VPWR
port 5 nsew
rlabel nwell s 0 617 768 666 0 VPB
port 6 nsew
rlabel pwell s 0 0 768 49 0 VNB
port 7 nsew
<< properties >>
string FIXED_BBOX 0 0 768 666
string MASKHINTS_NPC 0 253 768 346
string MASKHINTS_NSDM 0 -38 768 332
string MASKHINTS_PSDM 0 332 768 704
string MASKHINTS_STDCELL 0 0 768 666
<< end >>
