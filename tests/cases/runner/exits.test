# Stub file that exits with an error after its summary

package require tcltest
namespace import ::tcltest::*

test exits-1 {one and one make two} -body {
    expr {1 + 1}
} -result 2

cleanupTests

# Leave with code 3
exit 3
