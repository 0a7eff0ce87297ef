namespace eval files {}

proc files::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# an empty run folder for ngspice: the kit's .spiceinit with one thread
proc files::ngspice_folder {folder} {
    global env
    file delete -force $folder
    file mkdir $folder
    file copy [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set channel [open [file join $folder .spiceinit] a]
    puts $channel "set num_threads=1"
    close $channel
    return $folder
}

# a copy of a folder with some runs taken out and others written anew, changes giving each
# such run its writer and options, where the writer takes the run's path first
proc files::vary_folder {from folder {changes {}} {removed {}}} {
    file delete -force $folder
    file copy $from $folder
    foreach name $removed {
        file delete [file join $folder $name.txt]
    }
    dict for {name command} $changes {
        {*}[linsert $command 1 [file join $folder $name.txt]]
    }
    return $folder
}
