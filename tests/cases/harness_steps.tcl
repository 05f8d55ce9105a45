# Case steps for tests/test_harness.tcl, run through tests/run.tcl -steps: each prints one kind of VERDICT line.
# want: the harness's judgement of each step (a VERDICT state other than PASS, or none, fails the step).
set steps {
    case_pass        V  {echo 'VERDICT case x PASS detail with FAIL later'}
    case_error       V  {echo 'VERDICT x y ERROR'}
    case_no_state    V  {echo 'VERDICT x y'}
    case_caught      V  {echo 'VERDICT fault f CAUGHT by g'}
    case_fail_late   V  {echo 'VERDICT x y PASS'; echo 'VERDICT x z FAIL'}
    case_stretch     -  {echo 'STRETCH spec x sch tt not-met value=1'}
    case_listed      V  {echo 'VERDICT spec x sch tt PASS value=1'; echo 'LISTED spec x sch ss MISS value=2'}
    case_no_verdict  V  {echo 'no verdict line'}
    case_exit        V  {echo 'VERDICT x y PASS'; exit 3}
}
set want {
    case_pass        PASS
    case_error       FAIL
    case_no_state    FAIL
    case_caught      FAIL
    case_fail_late   FAIL
    case_stretch     PASS
    case_listed      PASS
    case_no_verdict  FAIL
    case_exit        FAIL
}
