# Worst setup and hold slack at each corner, as metrics of the finish stage

foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check min_max} {setup max hold min} {
    set slack [sta::time_sta_ui [sta::worst_slack_scene $scene $min_max]]
    utl::metric_float "timing__${check}__ws__corner:$corner" $slack
    puts [format "%s corner: worst %s slack %.4f" $corner $check $slack]
  }
}
