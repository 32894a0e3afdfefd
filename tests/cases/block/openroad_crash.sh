#!/bin/sh
# stands in for openroad: one line of the listing, then a crash
echo "masters: master xor2_1 xor2_1 2"
kill -SEGV $$
