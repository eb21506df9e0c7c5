# ============================================================================
# stb_post.sh                   Worst phase and gain margin of each loop
# ============================================================================
set -e
cd "$SIGNOFF_DIR"
for stage in 1 2; do
  for loop in dm cm; do
    # Opened at its output, the first op-amp leaves a positive differential
    # path through the second closed, so its loop gain starts at -180 deg.
    flag=""
    [ "$stage$loop" = "1dm" ] && flag="--inverted-start"
    for code in 000 111; do
      prefix=oa${stage}${loop}
      [ $code = 111 ] && prefix=oa${stage}${loop}7
      files="${prefix}0 ${prefix}1 ${prefix}2 ${prefix}3"
      python3 -m vantune margin "pm_oa${stage}_${loop}_${code}_deg" $files $flag
      python3 -m vantune gain-margin "gm_oa${stage}_${loop}_${code}_db" $files $flag
    done
  done
done
