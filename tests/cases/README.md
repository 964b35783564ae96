# Generated test inputs
The tests write every record, deck and log in this folder on each run, and none of them is committed.
