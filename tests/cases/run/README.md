# Run order cases (tests/run_order.py)

Synthetic plans and cells for tests/run.py's order rule and workers. `cells/` declares central
cells CA CB CC and a tap PT (stage 1), further cells FA FB and a fill PF (stage 2) and a sequential
stand-in SA (stage 3); none is ever built. Each case folder holds `plan/` (plan files; `@STEP@ NAME`
becomes `step.py TRACE SCRIPT NAME`), `script.tsv` (what a line does: `NAME<TAB>ACTION...`, see
step.py) and `expect.txt`:

    jobs N                 the runner's --jobs
    line KIND NAME         the lines printed, in this order; KIND central|block|seq|further|plain
    closing TEXT           the runner's last line
    exit N                 its exit status
    killed NAME            started, never ended, not printed (the runner killed it)
    notrun NAME            never started
    refused REGEX          the runner stops before any line runs, printing a line matching REGEX

`*.patch`: deliberate test bugs applied to a copy of tests/ (tests/patch_copy.py); each must fail
the case it names.
