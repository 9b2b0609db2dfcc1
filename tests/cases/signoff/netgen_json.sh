# Deliberate test bug: a netgen that loses its JSON report, for the LVS gate's damage cases.
# netgen_json.sh MODE REAL_NETGEN ARGS... runs the real netgen with ARGS, then by MODE: drop deletes
# the JSON netgen wrote beside its text report (the argument ending .txt), cut keeps its first half.
# signoff/damage.sh puts it first on PATH as `netgen` (a two-line script that runs this one).
set -u
mode=$1 real=$2
shift 2
"$real" "$@"
rc=$?
txt=
for a in "$@"; do case $a in *.txt) txt=$a ;; esac; done
json=${txt%.txt}.json
if [ -z "$txt" ] || [ ! -s "$json" ]; then echo "netgen_json.sh: no JSON beside '$txt' to $mode" >&2; exit 1; fi
case $mode in
  drop) rm -f "$json" ;;
  cut) size=$(stat -c %s "$json"); truncate -s $((size / 2)) "$json" ;;
  *) echo "netgen_json.sh: no mode $mode" >&2; exit 2 ;;
esac
echo "NETGEN_JSON_DAMAGED $mode $json"
exit $rc
