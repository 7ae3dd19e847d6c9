#!/bin/bash
# Compose a run of benches/leak_zero.sp from a run folder of the LO feedthrough deck, so that the
# mismatch deck runs with the same header, seed and cells, then run it as rerun.sh does.
#   compose_leak_zero.sh LO_FEEDTHROUGH_RUN_FOLDER DEST [STEP]
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=${ROOT:-$(cd "$here/../../.." && pwd)}
: "${SPICEINIT:?set SPICEINIT to the folder of the .spiceinit of the run}"
src=$(realpath "$1"); dst=$(realpath -m "$2"); step=${3:-20p}
rm -rf "$dst"; mkdir -p "$dst"; cp "$src/cells.spice" "$dst/"
header=$(grep -n "^.include cells.spice" "$src/run.sp" | cut -d: -f1)
{
    head -n "$header" "$src/run.sp" | sed 's/^.option seed=\([0-9]*\) klu$/.option seed=\1 klu pivrel=0.1/'
    sed '1d; /^\.end$/d; /^\*/d; /^$/d' "$root/benches/leak_zero.sp" | sed "s/^tran 2p \([0-9.e+-]*\) 0 20p/tran 2p \1 0 $step/"
    sed -n '/^\.endc$/,$p' "$src/run.sp" | sed '1d'
} > "$dst/run.sp"
cd "$dst"
export SPICE_USERINIT_DIR=$SPICEINIT PDK=sky130A
/usr/bin/time -f "%U %S" -o time.txt ngspice -b run.sp > run.log 2>&1 || echo "ngspice failed" >> result.txt
(cd "$root" && SIGNOFF_DIR="$dst" python3 benches/leak_zero.py > "$dst/post.log" 2>&1) || echo "post failed" >> result.txt
echo "cpu $(awk '{print $1 + $2}' time.txt)" >> result.txt
grep -h " = " post.log >> result.txt || true
