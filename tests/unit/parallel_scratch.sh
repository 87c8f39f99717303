#!/bin/sh
# Two unit_tests runs at once in one fresh temp folder. Both must pass and leave it empty.
# usage: tests/unit/parallel_scratch.sh [unit_tests arguments, e.g. --gtest_filter=-Report.*]
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
unit=${UNIT:-$root/build/bin/unit_tests}
[ -x "$unit" ] || { echo "no unit_tests at $unit"; exit 1; }

# TMPDIR as well, so that temp_directory_path() and the tools the tests start land there too
scratch=$(mktemp -d)
logs=$(mktemp -d)
export TEST_TMPDIR="$scratch" TMPDIR="$scratch"

cd "$root"
"$unit" "$@" > "$logs/first.log" 2>&1 &
first=$!
"$unit" "$@" > "$logs/second.log" 2>&1 &
second=$!
wait $first; first_status=$?
wait $second; second_status=$?

status=0
check() {
    if [ "$2" -ne 0 ]; then
        echo "$1 run failed with status $2:"
        grep -E '^\[  FAILED  \]|Failure' "$logs/$1.log" | head -n 40
        status=1
    elif ! grep -Eq '^\[  PASSED  \] [1-9][0-9]* tests?\.' "$logs/$1.log"; then
        echo "$1 run passed no test"
        status=1
    else
        echo "$1 run: $(grep '^\[  PASSED  \]' "$logs/$1.log")"
    fi
}
check first $first_status
check second $second_status

left=$(cd "$scratch" && find . -mindepth 1 -maxdepth 1 | sort)
if [ -n "$left" ]; then
    echo "left in $scratch:"
    echo "$left"
    status=1
fi

rm -rf "$scratch"
[ $status -eq 0 ] && rm -rf "$logs" || echo "logs kept in $logs"
exit $status
