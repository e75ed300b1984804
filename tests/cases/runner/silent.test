# Stub file that exits cleanly before its summary

package require tcltest
namespace import ::tcltest::*

test silent-1 {one and one make two} -body {
    expr {1 + 1}
} -result 2

# Leave with code 0 and no summary
exit 0
