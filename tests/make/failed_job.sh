#!/usr/bin/env bash
# A recorded job failure is not run again by the next make of the same goal
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
binary=${1:?usage: failed_job.sh ADAPTTABLES}
binary=$(cd "$(dirname "$binary")" && pwd)/$(basename "$binary")
test -x "$binary" || { echo "FAILED JOB FAIL: no binary $binary"; exit 1; }

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
copy=$scratch/tree
mkdir -p "$copy"
(cd "$root" && git ls-files -z --cached --others --exclude-standard | tar --null -T - -cf -) | (cd "$copy" && tar -xf -)
cp "$root/tests/cases/make/ihp-sg13g2-wrong-function.toml" "$copy/cells/ihp-sg13g2.toml"
# the binaries are one make target, so all four come along, newer than every copied source
mkdir -p "$copy/build/bin"
for name in adapttables unit_tests proof_recheck grid_study; do
    cp "$(dirname "$binary")/$name" "$copy/build/bin/$name" || { echo "FAILED JOB FAIL: no $name next to $binary"; exit 1; }
done
touch "$copy"/build/bin/*

# count the ngspice processes each make starts
mkdir -p "$scratch/shim"
real=$(command -v ngspice) || { echo "FAILED JOB FAIL: no ngspice on PATH"; exit 1; }
cat > "$scratch/shim/ngspice" <<SHIM
#!/bin/sh
echo started >> "$scratch/ngspice.count"
exec "$real" "\$@"
SHIM
chmod +x "$scratch/shim/ngspice"
export PATH="$scratch/shim:$PATH"

job=build/ihp-sg13g2/plain/typ_1p20V_25C/sg13g2_buf_8
status=0
step() {
    rm -f "$scratch/ngspice.count"
    (cd "$copy" && make --no-print-directory corner KIT=ihp-sg13g2 CORNER=typ_1p20V_25C NPROC=1) > "$scratch/make.out" 2>&1
    started=$(cat "$scratch/ngspice.count" 2>/dev/null | wc -l)
    left=$(tail -n 2 "$scratch/make.out" | grep -c "^left out: sg13g2_buf_8: its job failed: DC function check")
}
expect() {
    if [ "$1" = yes ]; then echo "ok       $2"; else echo "MISS     $2"; tail -n 20 "$scratch/make.out"; status=1; fi
}

step
expect "$([ "$started" -gt 0 ] && [ -f "$copy/$job/failed.json" ] && [ -f "$copy/$job/job.done" ] && echo yes)" \
    "first make runs the job ($started ngspice processes), which records its failure"
expect "$([ "$left" -eq 1 ] && echo yes)" "first make prints the cell as left out with its reason"

step
expect "$([ "$started" -eq 0 ] && echo yes)" "second make starts no ngspice process ($started)"
expect "$([ "$left" -eq 1 ] && echo yes)" "second make prints the cell as left out with its reason"

echo "# a comment line changes the kit file" >> "$copy/kits/ihp-sg13g2.toml"
step
expect "$([ "$started" -gt 0 ] && [ "$left" -eq 1 ] && echo yes)" "a changed kit file runs the job again ($started)"

rm "$copy/$job/failed.json"
step
expect "$([ "$started" -gt 0 ] && [ "$left" -eq 1 ] && echo yes)" "a removed failure record runs the job again ($started)"

[ $status -eq 0 ] && echo "FAILED JOB PASS" || echo "FAILED JOB FAIL"
exit $status
