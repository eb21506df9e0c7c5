# ============================================================================
# ac_post.sh                    Third-order corner, peaking and loss
# ============================================================================
set -e
cd "$SIGNOFF_DIR"
for code in 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15; do
  bits=$(python3 -c "print(format($code, '04b'))")
  python3 -m vantune response ac_$code $bits --loss-at 2
done
