# FSM flow: slack read in seconds

The first timing script printed `sta::worst_slack_cmd max` and `min` with four decimals and got 0.0000 for both checks at both corners. A slack of zero meets every row that asks for at least 0 ns, so the figures would have passed whatever the timing was.

## Cause

`sta::worst_slack_cmd` returns the slack in seconds, the timer's internal unit, not in the nanoseconds of the Liberty views and the SDC. Formatted to four decimals, 89.6 ns reads as zero.

## Fix

The script prints `report_worst_slack -max` and `-min`, which are in the user's unit, and the flow bench parses those lines. A missing or unparsed line stops the bench with an error, so a slack can never be taken as zero by default.
