# Attempts

One file a row that stays unmet after work on it: each attempt's change, its run (command, corner,
date or commit) and its best figure. A row is declared out of reach only after three recorded
attempts and an analysis of why the limit cannot be met.
