# The flow's own slack metrics are the worst over all corners, so each corner's worst is added
# to the finish metrics as well.
foreach corner $::env(CORNERS) {
  utl::metric_float "timing__setup__ws__corner:$corner" [sta::worst_slack -corner $corner -max]
  utl::metric_float "timing__hold__ws__corner:$corner" [sta::worst_slack -corner $corner -min]
}
