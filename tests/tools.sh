#!/usr/bin/env bash
# Tools the flow needs
status=0
for tool in tclsh ngspice magic netgen klayout sta yosys signoff make git; do
    if path=$(command -v "$tool"); then
        echo "found $tool: $path"
    else
        echo "missing $tool"
        status=1
    fi
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A/libs.tech/combined" ]; then
    echo "PDK_ROOT does not hold sky130A/libs.tech/combined"
    status=1
fi
echo 'package require tcltest 2; puts "found tcltest [package present tcltest]"' | tclsh || status=1
exit $status
