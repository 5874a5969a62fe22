#!/bin/sh
# A second ngspice on the same deck, beside the one that calls this from its control section.
#   beside.sh start DECK NAME   runs "ngspice -b -D NAME DECK" in the background, its log in NAME.log
#   beside.sh wait NAME         returns when that run has ended; a run that wrote no NAME.raw prints
#                               an ngspice-style error line, so the calling run is void too
# The deck tells the two runs apart by the variable NAME ("if $?NAME" in its control section).
set -u
case "${1-}" in
start)
	ngspice -b -D "$3" "$2" >"$3.log" 2>&1 &
	echo $! >"$3.pid"
	;;
wait)
	pid=$(cat "$2.pid") || { echo "Error: no run named $2 was started"; exit 1; }
	while kill -0 "$pid" 2>/dev/null; do sleep 1; done
	if [ ! -s "$2.raw" ]; then
		echo "Error: the run $2 beside this one wrote no $2.raw; the end of $2.log:"
		tail -5 "$2.log"
		exit 1
	fi
	;;
*)
	echo "Error: beside.sh start DECK NAME | wait NAME"
	exit 1
	;;
esac
