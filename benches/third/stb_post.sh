# ============================================================================
# stb_post.sh                   Worst margins of the third-order loops
# ============================================================================
set -e
cd "$SIGNOFF_DIR"
for stage in 0 1 2; do
  for loop in dm cm; do
    # Opened at its output, the biquad's first op-amp leaves a positive
    # differential path through the second closed, so its loop gain starts
    # at -180 deg. The real pole takes nothing back from the biquad.
    flag=""
    [ "$stage$loop" = "1dm" ] && flag="--inverted-start"
    for code in 0000 1111; do
      prefix=oa${stage}${loop}
      [ $code = 1111 ] && prefix=oa${stage}${loop}15
      files="${prefix}0 ${prefix}1 ${prefix}2 ${prefix}3"
      python3 -m vantune margin "pm_oa${stage}_${loop}_${code}_deg" $files $flag
      python3 -m vantune gain-margin "gm_oa${stage}_${loop}_${code}_db" $files $flag
    done
  done
done
