# a report
Reference: `/work/shared/refs/x.txt`
