#!/usr/bin/env bash
# Run a wire deck with the typical model section
set -eu
deck=$1
folder=$(mktemp -d)
{
    head -n 1 "$deck"
    sed -n '/^\.lib Ktt$/,/^\.endl/p' corners/corners.spi | grep -v '^\.lib\|^\.endl' |
        sed "s#^\.include #.include $PDK_ROOT/sky130A/libs.tech/combined/#"
    tail -n +2 "$deck"
} > "$folder/deck.sp"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$folder/.spiceinit"
SPICE_USERINIT_DIR=$folder ngspice -b "$folder/deck.sp" | grep '^@R'
