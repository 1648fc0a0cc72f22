#!/usr/bin/env bash
# prints the pending list and fails on a row that would excuse an accuracy check: only a missing
# cell or corner, an event or part left out of the macro library, a part of the plan not built yet,
# or a fault of signoff itself may stand there
set -u
file=${1:-signoff/pending}
[ -f "$file" ] || { echo "check_pending: missing file $file"; exit 1; }
echo "pending rows in $file:"
cat "$file"
status=0
line_number=0
while IFS= read -r line || [ -n "$line" ]; do
  line_number=$((line_number + 1))
  case "$line" in ""|"#"*) continue;; esac
  key=${line%%[[:space:]]*}
  reason=$(printf '%s' "${line#"$key"}" | sed 's/^[[:space:]]*//')
  if [ -z "$reason" ]; then
    echo "check_pending: $file:$line_number: row $key has no reason"; status=1; continue
  fi
  case "$reason" in tool:*) continue;; esac
  case "$key" in
    *:liberty:*/present) ;;
    macro:*/present|macro_extracted:*/present) ;;
    plan:*) ;;
    *) echo "check_pending: $file:$line_number: $key may not stand on the pending list"; status=1;;
  esac
done < "$file"
exit $status
