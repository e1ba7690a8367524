echo "ok - first"
echo "ok - second"
