* scaline delay and slew thresholds of every signal pin, from its lo_ and hi_ levels
*{ threshold
.param mid_rise_${pin}={lo_${pin}+${mid_rise}*(hi_${pin}-lo_${pin})}
.csparam mid_rise_${pin}={mid_rise_${pin}}
.param mid_fall_${pin}={lo_${pin}+${mid_fall}*(hi_${pin}-lo_${pin})}
.csparam mid_fall_${pin}={mid_fall_${pin}}
.param low_rise_${pin}={lo_${pin}+${low_rise}*(hi_${pin}-lo_${pin})}
.csparam low_rise_${pin}={low_rise_${pin}}
.param high_rise_${pin}={lo_${pin}+${high_rise}*(hi_${pin}-lo_${pin})}
.csparam high_rise_${pin}={high_rise_${pin}}
.param low_fall_${pin}={lo_${pin}+${low_fall}*(hi_${pin}-lo_${pin})}
.csparam low_fall_${pin}={low_fall_${pin}}
.param high_fall_${pin}={lo_${pin}+${high_fall}*(hi_${pin}-lo_${pin})}
.csparam high_fall_${pin}={high_fall_${pin}}
*} threshold
