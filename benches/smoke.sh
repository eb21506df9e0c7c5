# ============================================================================
# smoke.sh                      Logic smoke bench as sign-off figures
# ============================================================================
set -u

# The width of the search is the first argument, 3 unless given, and the
# 4-bit bank of the third-order filter runs it as 4.
width=${1:-3}
case "$width" in
  3) work="$SIGNOFF_DIR/smoke" ;;
  4) work="$SIGNOFF_DIR/smoke4" ;;
  *) echo "smoke: no search of width $width" >&2; exit 2 ;;
esac

iverilog -g2012 -P trim_search_smoke.WIDTH="$width" -o "$work.vvp" \
  rtl/trim_search.sv tests/logic/trim_search_smoke.sv || exit 1

# A failing bench exits non-zero after its summary, so the summary is read
# whatever vvp returns, and a missing summary fails the run.
vvp -n "$work.vvp" > "$work.log" 2>&1
line=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$work.log" | tail -n 1)
if [ -z "$line" ]; then
  echo "smoke: no summary line in $work.log" >&2
  exit 1
fi
grep '^FAIL' "$work.log" >&2
passed=${line%% passed*}
failed=${line##*, }
failed=${failed%% failed}
echo "checks = $((passed + failed))"
echo "failures = $failed"
