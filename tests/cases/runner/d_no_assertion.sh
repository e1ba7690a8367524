echo "nothing said"
