# worst slack of each corner, beside the flow's worst over both
foreach corner {slow fast} {
  utl::metric_float "timing__setup__ws__corner:$corner" [worst_slack -max -corner $corner]
  utl::metric_float "timing__hold__ws__corner:$corner" [worst_slack -min -corner $corner]
}
