# Test helpers

set passed 0
set failed 0

# count a condition as passed or failed
proc check {name condition} {
    if {[uplevel 1 [list expr $condition]]} {
        incr ::passed
        puts "pass: $name"
    } else {
        incr ::failed
        puts "FAIL: $name"
    }
}

# count a script that must fail with a matching message
proc fails {name script pattern} {
    if {[catch {uplevel 1 $script} message] && [string match $pattern $message]} {
        incr ::passed
        puts "pass: $name"
    } else {
        incr ::failed
        puts "FAIL: $name (got: $message)"
    }
}
