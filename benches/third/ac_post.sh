# ============================================================================
# ac_post.sh                    Third-order corner, peaking, loss and step
# ============================================================================
set -e
cd "$SIGNOFF_DIR"
: > figures.txt
for code in 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15; do
  bits=$(python3 -c "print(format($code, '04b'))")
  python3 -m vantune response ac_$code $bits --loss-at 2 | tee -a figures.txt
done

# smallest and largest corner step of one count
python3 - <<'PYTHON'
import re
corners = [float(value) for value in re.findall(r"^f3db_\d{4}_mhz = (\S+)$",
                                                 open("figures.txt").read(), re.MULTILINE)]
if len(corners) != 16:
    raise SystemExit(f"{len(corners)} corners in figures.txt, expected 16")
steps = [(lower / higher - 1) * 100 for lower, higher in zip(corners, corners[1:])]
print(f"step_max_pct = {max(steps):.6g}")
print(f"step_min_pct = {min(steps):.6g}")
PYTHON
