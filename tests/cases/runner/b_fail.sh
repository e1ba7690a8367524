echo "not ok - a failing assertion"
exit 1
