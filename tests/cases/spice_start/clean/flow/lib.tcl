# Start-up file, written only here
namespace eval flow {}

proc flow::spice_init {folder} {
    file mkdir $folder
    set path [file join $folder .spiceinit]
    set handle [open $path w]
    puts $handle "set num_threads=1"
    close $handle
    return $path
}
