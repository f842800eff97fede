# Four digits in the final report, so that a slack of a few ps keeps its sign
set ::sta_report_default_digits 4
