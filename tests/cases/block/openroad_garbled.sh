#!/bin/sh
# stands in for openroad: a listing whose count is not a number
echo "masters: master xor2_1 xor2_1 two"
echo "masters: end 2"
