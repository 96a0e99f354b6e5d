# Every endpoint's worst path, setup at the slow corner and hold at the fast one.
# The flow's own metrics take the worst over both corners, and they read zero
# setup slack at the comparator gate's latch whenever it borrows, so flow/run.py
# reads this report instead.
set report [file join $::env(REPORTS_DIR) 6_corner_checks.rpt]

report_checks -scenes slow -path_delay max -group_path_count 10000 -endpoint_path_count 1 \
  -format full > $report
report_checks -scenes fast -path_delay min -group_path_count 10000 -endpoint_path_count 1 \
  -format full >> $report
