# Test datasheet

Figures of the {{run}}.

{{rows}}

{{figures slicer}}

{{figures logic}}

Far end during calibration: {{given far_end_cal_differential_mv}} mV.

{{assumptions}}
