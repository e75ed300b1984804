# Stub file that passes

package require tcltest
namespace import ::tcltest::*

test pass-1 {one and one make two} -body {
    expr {1 + 1}
} -result 2

test pass-2 {a list has its length} -body {
    llength {a b c}
} -result 3

cleanupTests
