#!/bin/sh
# rt_trimctl as a d_cosim shared object, built by ngspice's vlnggen script around Verilator
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
target=${1:-$root/build/cosim/rt_trimctl_cosim.so}
folder=$(dirname "$target")
mkdir -p "$folder"
folder=$(cd "$folder" && pwd)
library=$folder/$(basename "$target")
rm -f "$library"

# vlnggen names its output after the first .v file and works in the current folder
work=$folder/work
rm -rf "$work"
mkdir -p "$work"
cd "$work"
ngspice -b vlnggen -- -j 2 --top-module rt_trimctl_cosim \
    "$root/bench/cosim/rt_trimctl_cosim.v" "$root/rtl/rt_trimctl.sv" > build.log 2>&1 || true

# vlnggen ends with quit whatever happened, so the library itself is the verdict
if [ ! -s rt_trimctl_cosim.so ]; then
    cat build.log >&2
    echo "cosim build: no rt_trimctl_cosim.so" >&2
    exit 1
fi
mv rt_trimctl_cosim.so "$library"
