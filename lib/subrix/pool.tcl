# Job pool of ngspice runs and model workers

package require cmdline

namespace eval ::subrix::pool {
    # Marker written last into a finished cache entry
    #
    # Its first line is "complete", and each further line gives the SHA-256
    # of one file of the entry as sha256sum writes it, so sha256sum -c
    # reads the marker.
    variable marker_file complete

    # Program that hashes the files of a cache entry
    #
    # The pure-Tcl SHA-256 reads about 350 kB/s, and a warm run checks
    # about 60 entries of 100 kB, so coreutils hashes them.
    variable sha256sum sha256sum

    # File names that a cache entry may hold
    #
    # Names are passed to sha256sum and written one a line, so a name with a
    # line break, a blank or a leading dash is refused.
    variable entry_name_pattern {^[A-Za-z0-9_.][A-Za-z0-9_.+=,-]*$}

    # Runs started and private names made by this process
    variable run_count 0
    variable job_serial 0

    # Run folders already cleared of the folders of ended processes
    variable swept {}

    # Environment variable that names the process owning a run
    #
    # It holds the PID and the start time of the main process, in clock
    # ticks after boot as /proc/PID/stat gives them, so a PID used again by
    # a later process is not taken for the owner. Model workers inherit it.
    variable owner_variable SUBRIX_OWNER

    # Cache folders whose decks this process simulated
    variable simulated {}

    # Clock ticks a second of /proc/self/stat
    variable clock_ticks {}

    # Files in the folder of each model worker
    variable worker_files [dict create job model_job.txt result model_result.txt \
        log model_worker.log status model_exit_status]
}

# Find the program that hashes cache entries
proc ::subrix::pool::sha256sum_path {} {
    variable sha256sum
    set found [auto_execok $sha256sum]
    if {$found eq ""} {
        error "subrix: '$sha256sum' is not on PATH, so the digests of the cache\
            cannot be written or checked"
    }
    return [lindex $found 0]
}

# List the names in a folder
#
# Gives every entry, hidden ones too, whatever its type, except . and ..
proc ::subrix::pool::folder_names {folder} {
    set names {}
    foreach name [concat \
            [glob -nocomplain -tails -directory $folder *] \
            [glob -nocomplain -tails -types hidden -directory $folder *]] {
        if {$name ni {. ..} && $name ni $names} {
            lappend names $name
        }
    }
    return [lsort $names]
}

# Give the SHA-256 of files in one folder
#
# One sha256sum call hashes every named file. It prints one line a file in
# the order given, each opening with the digest (after a backslash when it
# escapes the path), so the lines are matched to the names by order and the
# paths it prints are never read. Gives a dict from name to digest.
proc ::subrix::pool::folder_digests {folder names} {
    set program [sha256sum_path]
    if {[llength $names] == 0} {
        return [dict create]
    }
    set folder [file normalize $folder]
    set paths {}
    foreach name $names {
        lappend paths [file join $folder $name]
    }
    if {[catch {exec -- $program -- {*}$paths} output]} {
        error "subrix: '$program' failed on folder $folder: $output"
    }
    set lines [split [string trimright $output \n] \n]
    if {[llength $lines] != [llength $names]} {
        error "subrix: '$program' printed [llength $lines] lines for the\
            [llength $names] files of folder $folder"
    }
    set digests [dict create]
    foreach name $names line $lines {
        if {![regexp {^\\?([0-9a-f]{64}) } $line -> digest]} {
            error "subrix: '$program' printed '$line' for [file join $folder $name]"
        }
        dict set digests $name $digest
    }
    return $digests
}

# Write the completion marker of a cache entry
#
# Lists every file of the folder but the marker with its SHA-256.
proc ::subrix::pool::write_marker {folder} {
    variable marker_file
    set names [folder_names $folder]
    set names [lsearch -all -inline -exact -not $names $marker_file]
    set lines [list complete]
    dict for {name digest} [folder_digests $folder $names] {
        lappend lines "$digest  $name"
    }
    ::subrix::text::write_text [file join $folder $marker_file] "[join $lines \n]\n"
}

# Check a cache entry against its completion marker
#
# Fails unless the folder holds exactly the files that its marker lists,
# each with its listed SHA-256.
proc ::subrix::pool::check_entry {folder} {
    variable marker_file
    variable entry_name_pattern
        set remove "(remove the folder and run again)"
    set marker [file join $folder $marker_file]
    if {![file isfile $marker]} {
        error "subrix: cache folder $folder has no completion marker\
            (remove it and run again)"
    }

    # Read the marker
    set lines [split [::subrix::text::read_text $marker] \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[lindex $lines 0] ne "complete"} {
        error "subrix: cache folder $folder has a completion marker whose line 1\
            does not parse $remove"
    }
    if {[llength $lines] == 1} {
        error "subrix: cache folder $folder has a completion marker written without\
            digests $remove"
    }
    set listed [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {![regexp {^([0-9a-f]{64})  (.+)$} $line -> digest name]
                || ![regexp $entry_name_pattern $name] || $name eq $marker_file
                || [dict exists $listed $name]} {
            error "subrix: cache folder $folder has a completion marker whose line\
                $number does not parse $remove"
        }
        dict set listed $name $digest
    }

    # Match the folder's names to the list
    set problems {}
    set present {}
    set names [lsearch -all -inline -exact -not [folder_names $folder] $marker_file]
    foreach name $names {
        if {![regexp $entry_name_pattern $name]} {
            error "subrix: cache folder $folder holds a file with an odd name\
                '[::subrix::text::name_text $name]' $remove"
        }
        if {![dict exists $listed $name]} {
            lappend problems "$name is not listed"
        } elseif {[file type [file join $folder $name]] ne "file"} {
            lappend problems "$name is not a plain file"
        } else {
            lappend present $name
        }
    }
    foreach name [dict keys $listed] {
        if {$name ni $names} {
            lappend problems "$name is missing"
        }
    }

    # Hash the files that are there
    dict for {name digest} [folder_digests $folder $present] {
        if {$digest ne [dict get $listed $name]} {
            lappend problems "$name changed"
        }
    }
    if {[llength $problems] > 0} {
        error "subrix: cache folder $folder no longer matches its digests:\
            [join [lsort $problems] {, }] $remove"
    }

    # Refuse an entry without a run time
    #
    # Entries stored before run times were kept lack the file, and a warm run
    # would then give the simulator no share at all.
    if {![dict exists $listed $::subrix::deck::run_time_file]} {
        error "subrix: cache folder $folder holds no ngspice run time ($::subrix::deck::run_time_file),\
            so an older release stored it $remove"
    }
    if {[catch {::subrix::deck::run_time $folder} problem]} {
        error "subrix: cache folder $folder has a run time that does not parse:\
            [regsub {^subrix: } $problem {}] $remove"
    }
}

# Move a good run into the cache
#
# The marker, which lists the SHA-256 of every file, is written into the
# private run folder, and the folder then becomes the entry by one
# rename(2). Gives "stored", or "present" when another process published
# the key first, in which case that entry is checked and this copy dropped.
proc ::subrix::pool::store_run {folder cache_folder} {
    variable entry_name_pattern
    variable marker_file
    foreach name [folder_names $folder] {
        if {![regexp $entry_name_pattern $name]} {
            error "subrix: run folder $folder holds a file with an odd name\
                '[::subrix::text::name_text $name]', which the cache cannot list"
        }
        if {$name eq $marker_file} {
            error "subrix: run folder $folder holds a file named $marker_file, which\
                the cache's completion marker would overwrite"
        }
        if {[file type [file join $folder $name]] ne "file"} {
            error "subrix: run folder $folder holds '$name', which is not a plain file"
        }
    }

    # Seal the run folder
    if {[catch {write_marker $folder} message options]} {
        file delete -force [file join $folder $marker_file]
        return -options $options $message
    }

    # Publish it by one rename
    #
    # Tcl's file rename would move the folder into an entry that exists as
    # KEY/KEY.PID.N instead of failing, so mv -T does the rename(2).
    if {![catch {exec mv -T -- $folder $cache_folder 2>@1} message]} {
        return stored
    }
    if {![file isdirectory $cache_folder]} {
        file delete -force [file join $folder $marker_file]
        error "subrix: run folder $folder could not be moved to $cache_folder: $message"
    }

    # Keep the entry that another process published first
    if {[catch {check_entry $cache_folder} problem]} {
        error "subrix: run folder $folder found $cache_folder published by another\
            process, and that entry does not check: [regsub {^subrix: } $problem {}]"
    }
    file delete -force $folder
    return present
}

# Give the processor count
proc ::subrix::pool::processor_count {} {
    if {[catch {exec nproc} count] || ![string is integer -strict [string trim $count]]} {
        error "subrix: nproc failed, so the worker count is unknown: $count"
    }
    return [string trim $count]
}

# Give the CPU time of this process in seconds
#
# Only utime and stime of /proc/self/stat are summed, so ngspice, xargs and
# every other child is left out.
proc ::subrix::pool::process_cpu_seconds {} {
    variable clock_ticks
    if {$clock_ticks eq {}} {
        if {[catch {exec getconf CLK_TCK} ticks] || ![string is integer -strict [string trim $ticks]]
                || [string trim $ticks] < 1} {
            error "subrix: getconf CLK_TCK failed, so the CPU time of the process is unknown: $ticks"
        }
        set clock_ticks [string trim $ticks]
    }
    if {[catch {::subrix::text::read_text /proc/self/stat} text]} {
        error "subrix: /proc/self/stat cannot be read, so the CPU time of the process is unknown: $text"
    }
    return [stat_cpu_seconds $text $clock_ticks]
}

# Read the CPU time from the text of a stat file
#
# The command name in field 2 may hold blanks and parentheses, so the fields
# are counted from its last closing parenthesis. utime and stime are fields
# 14 and 15.
proc ::subrix::pool::stat_cpu_seconds {text ticks} {
    set end [string last ")" $text]
    set fields [regexp -all -inline {\S+} [string range $text [expr {$end + 1}] end]]
    lassign [lrange $fields 11 12] user system
    if {$end < 0 || ![regexp {^[0-9]+$} $user] || ![regexp {^[0-9]+$} $system]} {
        error "subrix: the stat line '[::subrix::text::name_text [string range $text 0 79]]' has no CPU times\
            in fields 14 and 15"
    }
    return [expr {(double([scan $user %lld]) + [scan $system %lld]) / $ticks}]
}

# Give the start time of a process
#
# Field 22 of /proc/PID/stat, counted after the last closing parenthesis
# because the command name in field 2 may hold blanks. Gives an empty
# string when the process does not run, a zombie that its parent has not
# reaped included.
proc ::subrix::pool::start_time {pid} {
    if {[catch {::subrix::text::read_text /proc/$pid/stat} text]} {
        return {}
    }
    set end [string last ")" $text]
    set fields [regexp -all -inline {\S+} [string range $text [expr {$end + 1}] end]]
    lassign $fields state
    set start [lindex $fields 19]
    if {$end < 0 || ![regexp {^[A-Za-z]$} $state] || ![regexp {^[0-9]+$} $start]} {
        error "subrix: /proc/$pid/stat has no state in field 3 or no start time in field 22"
    }
    if {$state in {Z X x}} {
        return {}
    }
    return $start
}

# Make this process the owner of the runs it starts
#
# bin/subrix takes the ownership whatever it inherited, so a flow started
# by another Subrix process still ends with its own main process. A model
# worker or a library caller keeps an owner it inherited.
proc ::subrix::pool::claim_owner {{force 0}} {
    variable owner_variable
    if {!$force && [info exists ::env($owner_variable)] && $::env($owner_variable) ne {}} {
        return $::env($owner_variable)
    }
    set ::env($owner_variable) "[pid] [start_time [pid]]"
    return $::env($owner_variable)
}

# Read the owner of the runs
proc ::subrix::pool::owner {} {
    variable owner_variable
    set mark [claim_owner]
    if {![regexp {^([1-9][0-9]*) ([0-9]+)$} $mark -> pid start]} {
        error "subrix: $owner_variable holds '[::subrix::text::name_text $mark]', not a PID and\
            a start time"
    }
    return [list $pid $start]
}

# Tell whether the owner of the runs still runs
proc ::subrix::pool::owner_alive {} {
    lassign [owner] pid start
    return [expr {[start_time $pid] eq $start}]
}

# Give the shell test that opens every job line
#
# A job starts only while the owner runs, and a zombie owner, state Z,
# has ended. Exit status 255 makes xargs start
# no further line, so a killed main process leaves only the runs that had
# started, and each ends with its own deck.
proc ::subrix::pool::owner_guard {} {
    lassign [owner] pid start
    return [join [list \
        "owner=\$(sed 's/.*) //' /proc/$pid/stat 2>/dev/null | cut -d' ' -f1,20);" \
        "\[ \"\${owner#\[!ZXx\] }\" = $start \] || exit 255;"]]
}

# Give a name private to this process
#
# Run folders, job lists and worker folders take the form BASE.PID.N, so
# no other live process can use the same name.
proc ::subrix::pool::private_name {base} {
    variable job_serial
    return $base.[pid].[incr job_serial]
}

# Make a private folder
#
# A folder of that name can only be left by an ended process whose PID
# this one now has, so it is cleared first.
proc ::subrix::pool::private_folder {parent base} {
    set folder [file join $parent [private_name $base]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Remove the run folders of ended processes
#
# Runs once a process for each run folder. Only names of the form
# BASE.PID.N or BASE.PID.N.txt are touched, and only when no process of
# that PID runs, so the folders of live flows stay. None is ever read.
proc ::subrix::pool::sweep_runs {runs} {
    variable swept
    set runs [file normalize $runs]
    if {[dict exists $swept $runs]} {
        return
    }
    dict set swept $runs 1
    set removed 0
    foreach name [folder_names $runs] {
        if {![regexp {^.+\.([1-9][0-9]*)\.[1-9][0-9]*(\.txt)?$} $name -> pid]} {
            continue
        }
        if {$pid == [pid] || [catch {start_time $pid} start] || $start ne {}} {
            continue
        }
        file delete -force [file join $runs $name]
        incr removed
    }
    return $removed
}

# Run a job list through a pool of processes
#
# Each command is written as one line of the list, a complete shell command,
# so xargs, GNU parallel or a Slurm array can run the same file. At most
# workers commands run at once. Gives an empty string when the pool ran
# cleanly, or what went wrong.
proc ::subrix::pool::run_job_list {path commands workers} {
    if {[catch {::subrix::text::decimal_integer run_job_list $workers} count] || $count < 1} {
        error "subrix: run_job_list: worker count '$workers' is not a positive integer"
    }
    set workers $count
    if {[llength $commands] == 0} {
        error "subrix: run_job_list: job list $path would be empty"
    }
    foreach command $commands {
        if {[string trim $command] eq "" || [regexp {[\n\r]} $command]} {
            error "subrix: run_job_list: a job must be one non-empty line, got '[::subrix::text::name_text $command]'"
        }
    }
    if {![owner_alive]} {
        error "subrix: run_job_list: the process that owns this run ([lindex [owner] 0]) has ended,\
            so job list $path is not started"
    }
    set guard [owner_guard]
    set lines {}
    foreach command $commands {
        lappend lines "$guard $command"
    }
    file mkdir [file dirname $path]
    ::subrix::text::write_text $path "[join $lines \n]\n"
    if {[catch {exec xargs -d {\n} -n 1 -P $workers sh -c < $path 2>@1} output]} {
        return "job list $path failed under xargs: $output"
    }
    return ""
}

# Prepare a run folder and give its job line
#
# Writes the deck and the kit's .spiceinit into the folder, which it makes
# where it is missing. The line runs ngspice there on one thread and leaves
# ngspice.log, exit_status and the run time.
proc ::subrix::pool::run_command {folder text} {
    upvar #0 ::subrix::deck::kit_name kit_name
        set program [::subrix::deck::ngspice_path]
    set pdk_root $::env(PDK_ROOT)
    file mkdir $folder
    ::subrix::text::write_text [file join $folder deck.sp] $text
    file copy -force [::subrix::deck::spiceinit_path] [file join $folder .spiceinit]
    return [join [list \
        "cd [::subrix::deck::shell_quote $folder] || exit 1;" \
        "start=\$(date +%s%N);" \
        "env PDK=[::subrix::deck::shell_quote $kit_name] OMP_NUM_THREADS=1 PDK_ROOT=[::subrix::deck::shell_quote $pdk_root]" \
        "[::subrix::deck::shell_quote $program] -b deck.sp >ngspice.log 2>&1;" \
        "status=\$?; end=\$(date +%s%N);" \
        "echo \$status >exit_status;" \
        "echo \$((end - start)) >$::subrix::deck::run_time_file"]]
}

# Run decks through the cache
#
# Takes a list of {name deck_text} pairs and gives a dict from each name to
# its cache folder, which holds deck.sp, ngspice.log and the result files.
proc ::subrix::pool::run_batch {jobs args} {
    variable run_count
    variable simulated

    # Read the options
    set workers ""
    while {[set status [cmdline::getopt args {jobs.arg} option value]] != 0} {
        if {$status < 0} {
            error "subrix: run_batch: $value"
        }
        set workers $value
    }
    if {[llength $args] > 0} {
        error "subrix: run_batch has stray arguments '$args'"
    }
    if {$workers eq ""} {
        set workers [processor_count]
    }
    if {[catch {::subrix::text::decimal_integer run_batch $workers} count] || $count < 1} {
        error "subrix: run_batch -jobs '$workers' is not a positive integer"
    }
    set workers $count

    # Sort the jobs into hits and misses
    set build [file normalize $::subrix::text::build_dir]
    set cache [file join $build cache]
    set runs [file join $build run]
    set result [dict create]
    set misses [dict create]
    set checked [dict create]
    set refused {}
    set number 0
    sha256sum_path
    foreach job $jobs {
        incr number
        if {[catch {llength $job} size] || $size != 2} {
            error "subrix: run_batch job $number is not a {name deck_text} pair"
        }
        lassign $job name text
        if {[dict exists $result $name]} {
            error "subrix: run_batch job name '$name' appears twice"
        }
        set key [::subrix::deck::text_key $text]
        set cache_folder [file join $cache $key]
        dict set result $name $cache_folder
        if {[file isdirectory $cache_folder]} {
            if {![dict exists $checked $key]} {
                if {[catch {check_entry $cache_folder} message]} {
                    lappend refused $message
                }
                dict set checked $key 1
            }
            continue
        }
        if {![dict exists $misses $key]} {
            ::subrix::deck::check_digests $text $name
        }
        dict set misses $key $text
    }

    # Refuse damaged hits all at once
    #
    # A cache written before the digests fails on every hit, so the count
    # of the others is given with the first.
    if {[llength $refused] > 0} {
        set message [lindex $refused 0]
        if {[llength $refused] > 1} {
            append message " ([expr {[llength $refused] - 1}] more cache folders were refused)"
        }
        error $message
    }
    if {[dict size $misses] == 0} {
        return $result
    }

    # Prepare one run folder a deck
    file mkdir $cache $runs
    sweep_runs $runs
    set commands {}
    set folders [dict create]
    dict for {key text} $misses {
        set folder [private_folder $runs $key]
        dict set folders $key $folder
        lappend commands [run_command $folder $text]
    }

    # Run the pool
    set job_list [file join $runs [private_name jobs].txt]
    incr run_count [dict size $misses]
    set pool_problem [run_job_list $job_list $commands $workers]

    # Check every run and cache the good ones
    set failures {}
    dict for {key text} $misses {
        set folder [dict get $folders $key]
        set problem [::subrix::deck::check_run $folder]
        if {$problem eq ""} {
            store_run $folder [file join $cache $key]
            dict set simulated [file join $cache $key] 1
        } else {
            lappend failures "ngspice run of [file join $folder deck.sp] failed: $problem"
        }
    }
    if {[llength $failures] > 0} {
        set message "subrix: [lindex $failures 0]"
        if {[llength $failures] > 1} {
            append message " ([expr {[llength $failures] - 1}] more runs failed)"
        }
        error $message
    }
    if {$pool_problem ne ""} {
        error "subrix: $pool_problem"
    }
    file delete $job_list
    return $result
}

# Make the private folder of one model worker
#
# It holds the worker's job, result, log and exit status under the run
# folder of the build, while the model's trial cards stay in its work
# folder, whose paths the cached decks name.
proc ::subrix::pool::worker_folder {name} {
    set runs [file normalize [file join $::subrix::text::build_dir run]]
    file mkdir $runs
    sweep_runs $runs
    return [private_folder $runs $name]
}

# Run cold decks through the cache in a build folder
#
# Takes the cap on busy processes, or an empty cap for nproc.
proc ::subrix::pool::run_decks {jobs build cap} {
    set ::subrix::text::build_dir $build
    set arguments {}
    if {$cap ne {}} {
        lappend arguments -jobs $cap
    }
    return [run_batch $jobs {*}$arguments]
}

# Share the cores between model workers
#
# Takes the cap on busy processes and the count of models. Gives the count
# of workers that run at once and the ngspice runs that each worker may
# start at once, so that workers times runs never exceeds the cap.
proc ::subrix::pool::worker_share {jobs models} {
    foreach {what value} [list jobs $jobs models $models] {
        if {[catch {::subrix::text::decimal_integer worker_share $value} count] || $count < 1} {
            error "subrix: worker_share: $what '$value' is not a positive integer"
        }
    }
    set workers [expr {min($jobs, $models)}]
    set share [expr {max(1, $jobs / $workers)}]
    return [list $workers $share]
}

# Run the model workers and collect their results
#
# Takes a list of {name job} pairs, the count of workers that run at once,
# the worker program and two command prefixes. The first checks a job and
# the second the text of a result, with its token and model name. Each job
# goes to a file in the model's own folder, and each worker writes a result
# file there. A worker that exits with an error, leaves no result or one
# that does not parse stops the run, and then no result of the pool is
# taken. Gives a dict from each name to its result.
proc ::subrix::pool::run_models {jobs workers program job_check result_check} {
    variable worker_files
    if {[llength $jobs] == 0} {
        error "subrix: run_models has no model to extract"
    }
    set names {}
    foreach pair $jobs {
        if {[catch {llength $pair} size] || $size != 2} {
            error "subrix: run_models job '$pair' is not a {name job} pair"
        }
        lassign $pair name job
        if {$name in $names} {
            error "subrix: run_models model $name appears twice"
        }
        {*}$job_check $job
        if {[dict get $job model] ne $name} {
            error "subrix: run_models job of $name is for model [dict get $job model]"
        }
        lappend names $name
    }

    # Write each job into its worker's folder
    set tclsh [info nameofexecutable]
    set here [pwd]
    set commands {}
    set paths {}
    foreach pair $jobs {
        lassign $pair name job

        # Clear the worker's folder of an earlier run
        set folder [file dirname [dict get $job result]]
        set files [dict create]
        dict for {kind file} $worker_files {
            dict set files $kind [file join $folder $file]
        }
        dict set files result [dict get $job result]
        dict for {kind path} $files {
            file delete -force $path
        }
        ::subrix::text::text_file [dict get $files job] "$job\n"
        dict set paths $name $files
        lappend commands [join [list \
            "cd [::subrix::deck::shell_quote $here] || exit 1;" \
            "[::subrix::deck::shell_quote $tclsh] [::subrix::deck::shell_quote $program]" \
            "[::subrix::deck::shell_quote [dict get $files job]]" \
            ">[::subrix::deck::shell_quote [dict get $files log]] 2>&1;" \
            "echo \$? >[::subrix::deck::shell_quote [dict get $files status]]"]]
    }

    # Run the pool
    set job_list [file join $::subrix::text::build_dir run [private_name models].txt]
    set pool_problem [run_job_list [file normalize $job_list] $commands $workers]

    # Take the results in the order of the jobs
    set returned [dict create]
    set failures {}
    foreach pair $jobs {
        lassign $pair name job
        set files [dict get $paths $name]
        if {[catch {worker_result $files [dict get $job token] $name $result_check} result]} {
            lappend failures $name [regsub {^subrix: } $result {}]
        } else {
            dict set returned $name $result
        }
    }
    if {[llength $failures] > 0} {
        lassign $failures name problem
        set message "subrix: model $name: $problem"
        if {[llength $failures] > 2} {
            set others {}
            foreach {other reason} [lrange $failures 2 end] {
                lappend others $other
            }
            append message " ([llength $others] more model workers failed: [join $others {, }])"
        }
        error $message
    }
    if {$pool_problem ne ""} {
        error "subrix: $pool_problem"
    }

    # Remove the workers' folders of a clean pool
    #
    # A failed pool keeps them for their logs until a later flow finds the
    # process ended.
    foreach pair $jobs {
        file delete -force [file dirname [dict get [lindex $pair 1] result]]
    }
    file delete [file normalize $job_list]
    return $returned
}

# Read what one model worker left
#
# A worker that exited with an error is named with the last line of its log,
# which holds its message. The result's text must pass the check, a command
# prefix that takes the text, the token and the model name. Gives the
# result dict.
proc ::subrix::pool::worker_result {files token name result_check} {
    set log [dict get $files log]
    set status_path [dict get $files status]
    if {![file isfile $status_path]} {
        error "subrix: the worker left no exit status in $status_path (log $log)"
    }
    set status [string trim [::subrix::text::read_text $status_path]]
    if {$status ne "0"} {
        set last {}
        if {[file isfile $log]} {
            foreach line [split [::subrix::text::read_text $log] \n] {
                if {[string trim $line] ne {}} {
                    set last [string trim $line]
                }
            }
        }
        if {$last eq {}} {
            error "subrix: the worker exited with status $status, and its log is empty (log $log)"
        }
        error "subrix: the worker exited with status $status: [regsub {^subrix: } $last {}] (log $log)"
    }
    set path [dict get $files result]
    if {![file isfile $path]} {
        error "subrix: the worker exited cleanly but left no result file $path (log $log)"
    }
    if {[catch {{*}$result_check [::subrix::text::read_text $path] $token $name} problem]} {
        error "subrix: the worker's result file $path does not parse:\
            [regsub {^subrix: } $problem {}] (log $log)"
    }
    return [::subrix::text::read_text $path]
}
