# Yosys split a quoted shell command at a semicolon

The synthesis script runs awk and sed through `exec`. Yosys splits script lines at a semicolon that is followed by a space, even inside single quotes, so the awk program reached the shell cut in half and failed with "Unterminated quoted string".

We write every semicolon inside an `exec` command without a following space (`;for`, `\073` inside awk strings).
