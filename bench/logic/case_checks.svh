string case_name;
int    case_checks;
int    case_failures;
int    checks = 0;
int    failures = 0;

task automatic begin_case(input string name);
    case_name = name;
    case_checks = 0;
    case_failures = 0;
endtask

// callers print the failure themselves, so that passing checks format no text
function automatic bit passed(input bit ok);
    case_checks++;
    checks++;
    if (!ok) begin
        case_failures++;
        failures++;
    end
    return ok;
endfunction

task automatic fail(input string detail);
    $display("fail %s %s", case_name, detail);
endtask

task automatic end_case;
    $display("case %s checks=%0d failures=%0d", case_name, case_checks, case_failures);
endtask
