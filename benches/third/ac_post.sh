# ============================================================================
# ac_post.sh                    Third-order corner, peaking and loss
# ============================================================================
set -e
cd "$SIGNOFF_DIR"
python3 -m vantune response ac_0 0000 --loss-at 2
python3 -m vantune response ac_8 1000 --loss-at 2
python3 -m vantune response ac_15 1111 --loss-at 2
