# The datasheet generator never compared the input hashes of a commit given with --commit

**Seen.** `tools/gen_datasheet.py RUN --ci --commit d7715ee` on a copy of the CI run's reports
inside a clone that holds d7715ee wrote "the run's input hashes were not compared (the commit
is not in the run's tree)". The datasheets before were made without --commit, from a clone
checked out at the run's commit, where the check ran.

**Cause.** check_inputs asked `git cat-file -e COMMIT` whether the commit is in the tree and took
its output for the answer; `-e` prints nothing, so a commit that is there read as one that is
not (the helper gives "" on success and None on failure).

**Fix.** The answer is the exit status (None or not). Tests tools.gen_datasheet's Inputs cases:
in a git tree of two commits, a given earlier commit's file is compared (its hash matches; the
later file's hash fails the page), the head without --commit likewise, and a commit that is not
in the tree is said to be not compared. docs/datasheet.md of the CI run of d7715ee: "the 34
source inputs whose hashes the reports record match that commit's files".
