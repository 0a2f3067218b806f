alcora tank placeholder
.control
echo "x = 1"
.endc
.end
