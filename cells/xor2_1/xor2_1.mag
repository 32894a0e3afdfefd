magic
tech sky130A
magscale 1 2
<< nwell >>
rect -38 332 710 704
<< pwell >>
rect 0 0 1 49
rect 1 0 653 201
rect 653 0 672 49
<< scnmos >>
rect 79 47 109 175
rect 163 47 193 175
rect 351 47 381 175
rect 435 47 465 175
rect 519 47 549 175
<< scpmos >>
rect 79 378 109 546
rect 163 378 193 546
rect 351 378 381 546
rect 435 378 465 546
rect 519 378 549 546
<< ndiff >>
rect 27 47 35 175
rect 35 47 69 60
rect 69 47 79 175
rect 109 47 119 175
rect 119 47 153 98
rect 153 47 163 175
rect 193 47 203 175
rect 203 47 237 59
rect 237 47 245 175
rect 299 47 307 175
rect 307 47 341 98
rect 341 47 351 175
rect 381 47 435 175
rect 465 47 475 175
rect 475 47 509 59
rect 509 47 519 175
rect 549 47 585 175
rect 585 47 619 98
rect 619 47 627 175
rect 203 93 237 175
rect 475 93 509 175
rect 35 94 69 128
rect 119 132 153 175
rect 307 132 341 175
rect 585 132 619 175
rect 35 162 69 175
<< pdiff >>
rect 27 378 35 546
rect 35 378 69 411
rect 69 378 79 546
rect 109 378 163 546
rect 193 378 203 546
rect 203 378 237 411
rect 237 378 245 546
rect 299 378 307 546
rect 307 378 341 411
rect 341 378 351 546
rect 381 378 391 546
rect 391 378 425 500
rect 425 378 435 546
rect 465 378 475 546
rect 475 378 509 411
rect 509 378 519 546
rect 549 378 585 546
rect 585 378 619 411
rect 619 378 627 546
rect 35 445 69 479
rect 203 445 237 479
rect 307 445 341 479
rect 475 445 509 479
rect 585 445 619 479
rect 35 513 69 546
rect 203 513 237 546
rect 307 513 341 546
rect 475 513 509 546
rect 585 513 619 546
rect 391 534 425 546
<< ndiffc >>
rect 203 59 237 93
rect 475 59 509 93
rect 35 60 69 94
rect 119 98 153 132
rect 307 98 341 132
rect 585 98 619 132
rect 35 128 69 162
<< pdiffc >>
rect 35 411 69 445
rect 203 411 237 445
rect 307 411 341 445
rect 475 411 509 445
rect 585 411 619 445
rect 35 479 69 513
rect 203 479 237 513
rect 307 479 341 513
rect 475 479 509 513
rect 585 479 619 513
rect 391 500 425 534
<< poly >>
rect 79 21 109 47
rect 163 21 193 47
rect 351 21 381 47
rect 435 21 465 47
rect 519 21 549 47
rect 79 175 109 273
rect 163 175 193 378
rect 351 175 381 273
rect 435 175 465 378
rect 519 175 549 273
rect 67 257 77 323
rect 77 257 79 273
rect 109 257 111 273
rect 111 257 121 323
rect 339 257 349 348
rect 349 257 351 273
rect 381 257 383 273
rect 383 257 393 323
rect 507 257 517 323
rect 517 257 519 273
rect 549 257 551 273
rect 551 257 561 323
rect 77 307 79 323
rect 79 307 109 378
rect 109 307 111 323
rect 349 307 351 348
rect 351 307 381 378
rect 381 307 383 323
rect 517 307 519 323
rect 519 307 549 378
rect 549 307 551 323
rect 193 318 339 348
rect 79 546 109 644
rect 163 546 193 572
rect 351 546 381 572
rect 435 546 465 644
rect 519 546 549 572
rect 109 614 435 644
<< polycont >>
rect 77 273 111 307
rect 349 273 383 307
rect 517 273 551 307
<< locali >>
rect 0 -17 31 17
rect 65 -17 69 60
rect 69 -17 127 17
rect 161 -17 187 17
rect 187 -17 203 93
rect 203 -17 223 59
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 459 17
rect 459 -17 475 93
rect 475 -17 509 59
rect 509 -17 511 93
rect 545 -17 607 17
rect 641 -17 672 17
rect 35 17 65 60
rect 223 17 237 59
rect 237 17 253 93
rect 511 17 525 93
rect 119 82 153 98
rect 307 82 341 98
rect 585 82 619 98
rect 35 94 69 128
rect 341 131 585 165
rect 119 132 153 202
rect 307 132 341 165
rect 585 132 619 411
rect 35 162 69 178
rect 153 168 203 202
rect 203 168 237 411
rect 237 205 517 239
rect 517 205 551 273
rect 31 242 77 276
rect 77 242 111 273
rect 333 273 349 350
rect 383 273 399 350
rect 77 307 111 323
rect 349 307 383 350
rect 517 307 551 323
rect 319 316 333 350
rect 619 316 641 350
rect 307 390 341 411
rect 341 390 475 424
rect 475 390 509 411
rect 35 395 69 411
rect 35 445 69 479
rect 203 445 237 479
rect 307 445 341 479
rect 475 445 509 479
rect 585 445 619 479
rect 375 500 391 683
rect 425 500 441 649
rect 35 513 65 649
rect 65 513 69 683
rect 203 513 237 529
rect 307 513 341 529
rect 475 513 509 529
rect 585 513 619 529
rect 391 534 415 683
rect 415 534 425 649
rect 0 649 31 683
rect 69 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 375 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 672 683
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 319 649 353 683
rect 415 649 449 683
rect 511 649 545 683
rect 607 649 641 683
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
rect 641 -49 672 49
rect 31 17 65 49
rect 127 17 161 49
rect 223 17 257 49
rect 319 17 353 49
rect 415 17 449 49
rect 511 17 545 49
rect 607 17 641 49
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
rect 641 617 672 715
rect 31 683 65 715
rect 127 683 161 715
rect 223 683 257 715
rect 319 683 353 715
rect 415 683 449 715
rect 511 683 545 715
rect 607 683 641 715
<< labels >>
rlabel locali s 319 316 353 350 0 A
port 1 nsew
rlabel locali s 31 242 65 276 0 B
port 2 nsew
rlabel locali s 607 316 641 350 0 X
port 3 nsew
rlabel metal1 s 0 0 672 49 0 VGND
port 4 nsew
rlabel metal1 s 0 617 672 666 0 VPWR
port 5 nsew
rlabel nwell s 0 617 672 666 0 VPB
port 6 nsew
rlabel pwell s 0 0 672 49 0 VNB
port 7 nsew
<< properties >>
string FIXED_BBOX 0 0 672 666
string MASKHINTS_NPC 0 253 672 346
string MASKHINTS_NSDM 0 -38 672 332
string MASKHINTS_PSDM 0 332 672 704
string MASKHINTS_STDCELL 0 0 672 666
<< end >>
