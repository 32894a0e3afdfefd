#!/bin/sh
# stands in for openroad: a listing of fewer instances than its total
echo "masters: master xor2_1 xor2_1 2"
echo "masters: end 3"
