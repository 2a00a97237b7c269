package require tcltest 2.5
namespace import ::tcltest::*
set ::home [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $::home lib]
package require lnasize
configure {*}$argv
set ::scratch [file join $::home build tests]
file mkdir $::scratch

# A copy in folder of the design files of source, with file's text passed
# through the command prefix edit, which fails where it finds no line to edit.
proc edited {source folder file edit} {
    file mkdir $folder
    foreach path [glob [file join $source *.*]] {
        file copy -force $path $folder
    }
    set path [file join $folder $file]
    set text [{*}$edit [lnasize::stage1::read_file $path]]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $folder
}
