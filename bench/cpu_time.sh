#!/bin/sh
# ngspice hands over its own pid ($$ in a deck); user plus system time of that process
awk -v tick="$(getconf CLK_TCK)" '{ printf "cpu_s = %.2f\n", ($14 + $15) / tick }' "/proc/$1/stat"
