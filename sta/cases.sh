#!/bin/sh
# Cases of sta/arcs.tcl, run from the project root
cases=tests/cases/sta
count=0
failed=0

# run EXPECT LIBERTY LIST [LINE...], where each LINE must be printed whole
run() {
  expect=$1 liberty=$2 list=$3
  shift 3
  count=$((count + 1))
  out=$(ARCS_LIBERTY=$liberty ARCS_LIST=$list sta -no_init -no_splash -exit sta/arcs.tcl 2>&1)
  code=$?
  last=$(printf '%s\n' "$out" | tail -n 1)

  ok=yes
  case $expect in
    pass) [ $code -eq 0 ] && [ "${last#ARCS PASS: }" != "$last" ] || ok=no ;;
    fail) [ $code -ne 0 ] && [ "${last#ARCS FAIL: }" != "$last" ] || ok=no ;;
  esac
  for line in "$@"; do
    printf '%s\n' "$out" | grep -qxF -- "$line" || ok=no
  done

  if [ $ok = yes ]; then
    echo "ok $expect $liberty $list"
  else
    failed=$((failed + 1))
    echo "FAILED, expected $expect: $liberty $list (exit $code)"
    printf '%s\n' "$out" | sed 's/^/  /'
  fi
}

run pass $cases/complete.lib $cases/case.arcs \
  "edge case_ebufn TE_B -> Z, tristate enable, negative_unate, when -" \
  "edge case_ebufn TE_B -> Z, tristate disable, positive_unate, when -"
run fail $cases/no_disable.lib $cases/case.arcs \
  "missing case_ebufn TE_B Z three_state_disable"
run fail $cases/complete.lib $cases/wrong_role.arcs \
  "missing case_ebufn A Z three_state_enable"
run fail $cases/complete.lib $cases/absent_cell.arcs \
  "missing case_nor2 A Y combinational (cell absent)"

# flip-flop clock arcs
run pass $cases/flop.lib $cases/flop.arcs \
  "edge case_dfrbp CLK -> Q, Reg Clk to Q on rise, non_unate, when -" \
  "edge case_dfrbp CLK -> Q_N, Reg Clk to Q on rise, non_unate, when -"
run fail $cases/flop_no_edge.lib $cases/flop.arcs \
  "missing case_dfrbp CLK Q rising_edge"
run fail $cases/flop_falling.lib $cases/flop.arcs \
  "edge case_dfrbp CLK -> Q, Reg Clk to Q on fall, non_unate, when -" \
  "missing case_dfrbp CLK Q rising_edge"
run fail $cases/flop.lib $cases/flop_as_combinational.arcs \
  "missing case_dfrbp CLK Q combinational"
run fail $cases/complete.lib $cases/rising_data.arcs \
  "missing case_nand2 A Y rising_edge"

# garbled or missing inputs
run fail $cases/complete.lib $cases/garbled_fields.arcs \
  "garbled $cases/garbled_fields.arcs:3 has 3 fields, not 4: case_nand2 B Y"
run fail $cases/complete.lib $cases/garbled_type.arcs \
  "garbled $cases/garbled_type.arcs:3 has timing type tristate_enable, not one of combinational rising_edge three_state_disable three_state_enable: case_ebufn TE_B Z tristate_enable"
run fail $cases/complete.lib $cases/repeated.arcs \
  "garbled $cases/repeated.arcs:3 repeats line 2: case_nand2 A Y combinational"
run fail $cases/complete.lib $cases/empty.arcs \
  "ARCS FAIL: the arc list $cases/empty.arcs names no arc"
run fail $cases/complete.lib $cases/absent.arcs \
  "ARCS FAIL: cannot open the arc list $cases/absent.arcs"
run fail $cases/absent.lib $cases/case.arcs \
  "ARCS FAIL: cannot read $cases/absent.lib"
run fail tests/cases/liberty/unbalanced_open.lib $cases/case.arcs \
  "ARCS FAIL: OpenSTA did not read tests/cases/liberty/unbalanced_open.lib"
run fail "" $cases/case.arcs \
  "ARCS FAIL: ARCS_LIBERTY is not set"

if [ $failed -gt 0 ]; then
  echo "STA CASES FAIL: $failed of $count cases"
  exit 1
fi
echo "STA CASES PASS: $count cases"
