* output_stage and cmfb block bench
.include corner.spice
.include circuits/output_stage.sp
.end
