#!/bin/bash
# Rerun one deck that signoff wrote, with an optional edit, as signoff runs it.
#   rerun.sh SIGNOFF_RUN_FOLDER DEST [EDIT.sed]
# SIGNOFF_RUN_FOLDER is a run folder of a sign-off run (spec/BENCH/CORNER), and SPICEINIT names
# the folder of that run's .spiceinit (build/signoff/NAME/spice). ROOT is the tree whose post
# script reads the run (default: this project). DEST/result.txt gets the CPU-seconds of ngspice
# (user and system) and every "name = number" line of the post script.
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=${ROOT:-$(cd "$here/../../.." && pwd)}
: "${SPICEINIT:?set SPICEINIT to the folder of the .spiceinit of the run}"
src=$(realpath "$1"); dst=$(realpath -m "$2"); edit=${3:+$(realpath "$3")}
rm -rf "$dst"; mkdir -p "$dst"
cp "$src/run.sp" "$src/cells.spice" "$dst/"
if [ -n "$edit" ]; then sed -i -f "$edit" "$dst/run.sp"; fi
cd "$dst"
export SPICE_USERINIT_DIR=$SPICEINIT PDK=sky130A
/usr/bin/time -f "%U %S" -o time.txt ngspice -b run.sp > run.log 2>&1 || echo "ngspice failed" >> result.txt
post=$(sed -n "s/.*-c '\(.*\)'$/\1/p" "$src/post.log.cmd" 2>/dev/null || true)
if [ -n "$post" ]; then
    (cd "$root" && SIGNOFF_DIR="$dst" $post > "$dst/post.log" 2>&1) || echo "post failed" >> result.txt
fi
echo "cpu $(awk '{print $1 + $2}' time.txt)" >> result.txt
grep -h " = " post.log 2>/dev/null >> result.txt || true
